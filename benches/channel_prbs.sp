DRAM driver, channel and pads with a short PRBS
* ----------------------------------------------------------------------------
* channel_prbs.sp   Short PRBS through driver, channel and pads
* ----------------------------------------------------------------------------
* The receiver pads are a plain 200 fF and 40 ohm stand-in for pad_odt. DQS
* stays released throughout, so its lines show crosstalk alone.

.include header.spice
.include channel.sp
.include dram_driver.sp

* stand-in for the receiver's pad cell: pad and ESD, termination on
.subckt rx_pad_standin pad
CPAD pad 0 200f
RODT pad 0 40
.ends

* controls: pull-up share from the bit pattern, pull-down its complement
* DQ, bits 0..39: 1111111000000100000110000101000111100100
VPU_DQ pu_dq 0 pwl(
+ 0p 0 500p 0 530p 1 1375p 1 1405p 0 2125p 0 2155p 1 2250p 1 2280p 0 2875p 0 2905p 1 3125p 1
+ 3155p 0 3625p 0 3655p 1 3750p 1 3780p 0 3875p 0 3905p 1 4000p 1 4030p 0 4375p 0 4405p 1 4875p 1
+ 4905p 0 5125p 0 5155p 1 5250p 1 5280p 0)
* AGG_A, bits 40..79: 0101100111010100111110100001110001001001
VPU_A pu_a 0 pwl(
+ 0p 0 625p 0 655p 1 750p 1 780p 0 875p 0 905p 1 1125p 1 1155p 0 1375p 0 1405p 1 1750p 1 1780p 0
+ 1875p 0 1905p 1 2000p 1 2030p 0 2125p 0 2155p 1 2250p 1 2280p 0 2500p 0 2530p 1 3125p 1 3155p 0
+ 3250p 0 3280p 1 3375p 1 3405p 0 3875p 0 3905p 1 4250p 1 4280p 0 4625p 0 4655p 1 4750p 1 4780p 0
+ 5000p 0 5030p 1 5125p 1 5155p 0 5375p 0 5405p 1 5500p 1 5530p 0)
* AGG_B, bits 80..119: 1011010110111101100011010010111011100110
VPU_B pu_b 0 pwl(
+ 0p 0 500p 0 530p 1 625p 1 655p 0 750p 0 780p 1 1000p 1 1030p 0 1125p 0 1155p 1 1250p 1 1280p 0
+ 1375p 0 1405p 1 1625p 1 1655p 0 1750p 0 1780p 1 2250p 1 2280p 0 2375p 0 2405p 1 2625p 1 2655p 0
+ 3000p 0 3030p 1 3250p 1 3280p 0 3375p 0 3405p 1 3500p 1 3530p 0 3750p 0 3780p 1 3875p 1 3905p 0
+ 4000p 0 4030p 1 4375p 1 4405p 0 4500p 0 4530p 1 4875p 1 4905p 0 5125p 0 5155p 1 5375p 1 5405p 0)
BPD_DQ pd_dq 0 v=1-v(pu_dq)
BPD_A pd_a 0 v=1-v(pu_a)
BPD_B pd_b 0 v=1-v(pu_b)
VREL rel 0 0
VQ vq 0 {vddq}

XDA a_tx pu_a pd_a lvstl_driver
XDD dq_tx pu_dq pd_dq lvstl_driver
XDB b_tx pu_b pd_b lvstl_driver
XDT t_tx rel rel lvstl_driver
XDC c_tx rel rel lvstl_driver
XCH a_tx dq_tx b_tx t_tx c_tx a_rx dq_rx b_rx t_rx c_rx channel5
XPA a_rx rx_pad_standin
XPD dq_rx rx_pad_standin
XPB b_rx rx_pad_standin
XPT t_rx rx_pad_standin
XPC c_rx rx_pad_standin

.control
tran 1p 6.2n 0 2p
let kg_tstop = 6.2n
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend
let tend = time[length(time)-1]
if tend < 6.199e-9
  echo "ERROR: channel_prbs: transient stopped at $&tend s"
  quit 1
end
let vq4 = v(vq)[0]/4
* a failed meas keeps the value it had, so each starts from a sentinel and
* any that is left on it stops the run
let bad = -1e30
let dr = bad
let df = bad
meas tran dr trig v(dq_tx) val=$&vq4 rise=1 targ v(dq_rx) val=$&vq4 rise=1 > /dev/null
meas tran df trig v(dq_tx) val=$&vq4 fall=1 targ v(dq_rx) val=$&vq4 fall=1 > /dev/null
* every edge: 7 rises and 7 falls, each between 100 and 400 ps
let dmin = 1
let dmax = -1
let k = 1
while k <= 7
  let dk_r = bad
  let dk_f = bad
  meas tran dk_r trig v(dq_tx) val=$&vq4 rise=$&k targ v(dq_rx) val=$&vq4 rise=$&k > /dev/null
  meas tran dk_f trig v(dq_tx) val=$&vq4 fall=$&k targ v(dq_rx) val=$&vq4 fall=$&k > /dev/null
  let dmin = min(dmin, min(dk_r, dk_f))
  let dmax = max(dmax, max(dk_r, dk_f))
  let k = k + 1
end
if dmin < 100e-12
  echo "ERROR: channel_prbs: an edge delay failed or is below 100 ps"
  quit 1
end
if dmax > 400e-12
  echo "ERROR: channel_prbs: an edge delay is above 400 ps"
  quit 1
end
* high level: mean over the last two UI of the 7 ones at the receiver,
* ending half a UI before its falling crossing
let tfx = bad
meas tran tfx when v(dq_rx)=$&vq4 fall=1 > /dev/null
let ta = tfx - 2.5*125e-12
let tb = tfx - 0.5*125e-12
let vhigh = bad
meas tran vhigh avg v(dq_rx) from=$&ta to=$&tb > /dev/null
let v20 = 0.2*vhigh
let v80 = 0.8*vhigh
let t20r = bad
let t80r = bad
let t80f = bad
let t20f = bad
meas tran t20r when v(dq_rx)=$&v20 rise=1 > /dev/null
meas tran t80r when v(dq_rx)=$&v80 rise=1 > /dev/null
meas tran t80f when v(dq_rx)=$&v80 fall=1 > /dev/null
meas tran t20f when v(dq_rx)=$&v20 fall=1 > /dev/null
let xtmax = bad
let xtmin = bad
let xcmax = bad
let xcmin = bad
let xttmax = bad
let xttmin = bad
let xctmax = bad
let xctmin = bad
meas tran xtmax max v(t_rx) from=0.5n to=6.2n > /dev/null
meas tran xtmin min v(t_rx) from=0.5n to=6.2n > /dev/null
meas tran xcmax max v(c_rx) from=0.5n to=6.2n > /dev/null
meas tran xcmin min v(c_rx) from=0.5n to=6.2n > /dev/null
meas tran xttmax max v(t_tx) from=0.5n to=6.2n > /dev/null
meas tran xttmin min v(t_tx) from=0.5n to=6.2n > /dev/null
meas tran xctmax max v(c_tx) from=0.5n to=6.2n > /dev/null
meas tran xctmin min v(c_tx) from=0.5n to=6.2n > /dev/null
let least = min(dr, df)
let least = min(least, min(tfx, vhigh))
let least = min(least, min(min(t20r, t80r), min(t80f, t20f)))
let least = min(least, min(min(xtmax, xtmin), min(xcmax, xcmin)))
let least = min(least, min(min(xttmax, xttmin), min(xctmax, xctmin)))
if least < -1e29
  echo "ERROR: channel_prbs: a measure failed"
  quit 1
end
let drps = dr*1e12
let dfps = df*1e12
let dminps = dmin*1e12
let dmaxps = dmax*1e12
let vhmv = vhigh*1e3
let r2080 = (t80r - t20r)*1e12
let f8020 = (t20f - t80f)*1e12
let a1 = xtmax*1e3
let a2 = xtmin*1e3
let a3 = xcmax*1e3
let a4 = xcmin*1e3
let a5 = xttmax*1e3
let a6 = xttmin*1e3
let a7 = xctmax*1e3
let a8 = xctmin*1e3
let vqmv = v(vq)[0]*1e3
echo "* vddq_mv $&vqmv"
echo "* delay_rise_ps $&drps"
echo "* delay_fall_ps $&dfps"
echo "* delay_min_ps $&dminps"
echo "* delay_max_ps $&dmaxps"
echo "* high_mv $&vhmv"
echo "* rise2080_ps $&r2080"
echo "* fall8020_ps $&f8020"
echo "* xt_dqs_t_max_mv $&a1"
echo "* xt_dqs_t_min_mv $&a2"
echo "* xt_dqs_c_max_mv $&a3"
echo "* xt_dqs_c_min_mv $&a4"
echo "* xt_dqs_t_dram_max_mv $&a5"
echo "* xt_dqs_t_dram_min_mv $&a6"
echo "* xt_dqs_c_dram_max_mv $&a7"
echo "* xt_dqs_c_dram_min_mv $&a8"
set wr_singlescale
set wr_vecnames
wrdata channel_prbs.txt v(a_tx) v(dq_tx) v(b_tx) v(t_tx) v(c_tx) v(a_rx) v(dq_rx) v(b_rx) v(t_rx) v(c_rx)
.endc
.end
