One-UI pulse through the bare channel
* ----------------------------------------------------------------------------
* channel_pulse.sp   Pulse response of the bare channel
* ----------------------------------------------------------------------------
* channel_check compares channel_pulse.txt with the inverse FFT of the S21
* that channel_loss.sp writes.

.include header.spice
.include channel.sp

VS src 0 pulse(0 {vddq} 100p 30p 30p 95p 100n)
RS src dq_in 40
RA1 a_in 0 40
RB1 b_in 0 40
RT1 t_in 0 40
RC1 c_in 0 40
XCH a_in dq_in b_in t_in c_in a_out dq_out b_out t_out c_out channel5
RA2 a_out 0 40
RD2 dq_out 0 40
RB2 b_out 0 40
RT2 t_out 0 40
RC2 c_out 0 40

.control
tran 1p 4n 0 1p
let kg_tstop = 4n
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend
let tend = time[length(time)-1]
if tend < 3.999e-9
  echo "ERROR: channel_pulse: transient stopped at $&tend s"
  quit 1
end
let pkmv = vecmax(v(dq_out))*1e3
echo "* pulse_peak_transient_mv $&pkmv"
set wr_singlescale
set wr_vecnames
wrdata channel_pulse.txt v(src) v(dq_out)
.endc
.end
