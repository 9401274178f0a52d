Bare channel insertion loss and crosstalk
* ----------------------------------------------------------------------------
* channel_loss.sp   Insertion loss of the bare channel
* ----------------------------------------------------------------------------
* Copy 1 drives DQ and copy 2 drives AGG_B, each from 40 ohm into a 40 ohm
* system, so S21 = 2 V(out)/V(source). Only channel_loss_db is printed as a
* figure; the S21 data for channel_check and the plot go to channel_s21.txt.

.include channel.sp

* copy 1: DQ driven
VS1 src1 0 dc 0 ac 1
RS1 src1 dq_in 40
RA1 a_in 0 40
RB1 b_in 0 40
RT1 t_in 0 40
RC1 c_in 0 40
XCH1 a_in dq_in b_in t_in c_in a_out dq_out b_out t_out c_out channel5
RA2 a_out 0 40
RD2 dq_out 0 40
RB2 b_out 0 40
RT2 t_out 0 40
RC2 c_out 0 40

* copy 2: AGG_B driven
VS2 src2 0 dc 0 ac 1
RS2 src2 xb_in 40
RA3 xa_in 0 40
RD3 xdq_in 0 40
RT3 xt_in 0 40
RC3 xc_in 0 40
XCH2 xa_in xdq_in xb_in xt_in xc_in xa_out xdq_out xb_out xt_out xc_out channel5
RA4 xa_out 0 40
RD4 xdq_out 0 40
RB4 xb_out 0 40
RT4 xt_out 0 40
RC4 xc_out 0 40

.control
* 10 MHz grid from 10 MHz: point 399 is 4 GHz, and the inverse FFT of
* channel_check needs the uniform grid
ac lin 4000 10Meg 40G
let s21 = 2*v(dq_out)/v(src1)
let next = 2*v(xt_in)/v(src2)
let fext = 2*v(xt_out)/v(src2)
let fr = real(frequency)
let f4 = fr[399]
let ferr = abs(f4 - 4e9)
if ferr > 1e3
  echo "ERROR: channel_loss: frequency grid has $&f4 Hz at point 399, not 4 GHz"
  quit 1
end
let il = -db(s21)
let nx = db(next)
let fx = db(fext)
let il4 = il[399]
let il1 = il[99]
let il8 = il[799]
let il16 = il[1599]
let il20 = il[1999]
let next4 = nx[399]
let fext4 = fx[399]
let ph = cph(s21)
let tau = -ph/(2*3.14159265358979*fr)
let tau4 = tau[399]*1e12
let tau1 = tau[99]*1e12
set wr_singlescale
set wr_vecnames
wrdata channel_s21.txt s21 next fext
echo "* il_dq_1ghz_db $&il1"
echo "* il_dq_8ghz_db $&il8"
echo "* il_dq_16ghz_db $&il16"
echo "* il_dq_20ghz_db $&il20"
echo "* delay_dq_4ghz_ps $&tau4"
echo "* delay_dq_1ghz_ps $&tau1"
echo "* next_agg_b_dqs_t_db $&next4"
echo "* fext_agg_b_dqs_t_db $&fext4"
echo "channel_loss_db = $&il4"
.endc
.end
