dqs_rx strobe receiver testbench
* ----------------------------------------------------------------------------
* dqs_rx_tb.sp   Strobe receiver delay, idle offset and hysteresis
* ----------------------------------------------------------------------------
.include header.spice
.param wire_scale=1
.include ../cells/pad_odt.sp
.include ../cells/dqs_rx.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
.param tck     = 250p
.param ramp    = 30p
.param tau     = 35p
.param t_pre   = 1.0n
.param t_burst = {t_pre + 2*tck}
.param t_rel   = {t_burst + 8*tck + 1.5*tck}
.param vshift  = 0
.param vhigh   = {vddq}
.param vlift   = {2*vshift}

* Each leg is a sum of series sources seen through an RC that sets the edge,
* then a buffer and the 40 ohm driver. Levels are at the driver, so the pad
* sees about half of each after the termination.
Vt_burst  t0   0    pulse(0 {vhigh} {t_burst} {ramp} {ramp} {tck/2-ramp} {tck} 8)
Vt_bump   t1   t0   pulse(0 0.05 300p {ramp} {ramp} 60p 200p 3)
Vt_lift   t2   t1   pulse(0 {vlift} {t_pre} {ramp} {ramp} {t_rel-t_pre-ramp} 10n 1)
Rt_edge   t2   tf   {tau/1p}
Ct_edge   tf   0    1p
Et_buf    tb   0    tf  0  1
Rt_drv    tb   dqs_t 40

Vc_pre    c0   0    pulse(0 {vhigh} {t_pre} {ramp} {ramp} {t_rel-t_pre-ramp} 10n 1)
Vc_burst  c1   c0   pulse(0 {-vhigh} {t_burst} {ramp} {ramp} {tck/2-ramp} {tck} 8)
Vc_lift   c2   c1   pulse(0 {vlift} {t_pre} {ramp} {ramp} {t_rel-t_pre-ramp} 10n 1)
Rc_edge   c2   cf   {tau/1p}
Cc_edge   cf   0    1p
Ec_buf    cb   0    cf  0  1
Rc_drv    cb   dqs_c 40

* ----------------------------------------------------------------------------
* device under test and loads
* ----------------------------------------------------------------------------
Vvdd      vdd  0    {vdd}
Vrx       vdd_rx 0  {vdd}

Xodt_t    dqs_t vdd vdd 0 pad_odt
Xodt_c    dqs_c vdd vdd 0 pad_odt
Xrx       dqs_t dqs_c gate_open strobe strobe_b vdd_rx 0 dqs_rx

* gate_open rises 250 ps into the preamble and falls 150 ps into the
* postamble, as the gate does, so both switchings meet a driven strobe
Vgate     gate_drv 0 PWL(0 0 {t_pre + 250p} 0 {t_pre + 270p} {vdd}
+                        {t_rel - 225p} {vdd} {t_rel - 205p} 0)
Rgate     gate_drv gate_open 1k

.subckt load_nand2 a b y vdd vss
N1 y  a vdd vdd pmos_slvt l=20n nfin=2
N2 y  b vdd vdd pmos_slvt l=20n nfin=2
N3 y  a m   vss nmos_slvt l=20n nfin=2
N4 m  b vss vss nmos_slvt l=20n nfin=2
C1 y  vss {0.15f*cscale*wire_scale}
C2 m  vss {0.15f*cscale*wire_scale}
.ends load_nand2

.subckt load_nor2 a b y vdd vss
N1 m  b vdd vdd pmos_slvt l=20n nfin=2
N2 y  a m   vdd pmos_slvt l=20n nfin=2
N3 y  a vss vss nmos_slvt l=20n nfin=2
N4 y  b vss vss nmos_slvt l=20n nfin=2
C1 y  vss {0.15f*cscale*wire_scale}
C2 m  vss {0.15f*cscale*wire_scale}
.ends load_nor2

Xld_sa    strobe   vdd gs_a   vdd 0 load_nand2
Xld_sb    strobe   0   gs_b   vdd 0 load_nor2
Xld_ba    strobe_b vdd gsb_a  vdd 0 load_nand2
Xld_bb    strobe_b 0   gsb_b  vdd 0 load_nor2

* ----------------------------------------------------------------------------
* slow ramps for offset and hysteresis
* ----------------------------------------------------------------------------
* Two more receivers see ramps of 20 mV/ns through 40 ohm, slow enough that
* their delay moves a threshold by less than 0.5 mV. The idle one has
* gate_open low and DQS_T at 0 V while DQS_C rises to 200 mV and falls
* back, as a released leg does. The open one has gate_open high and a
* differential ramp of +-60 mV about a 125 mV common mode.

Vid_c     idle_c_src 0 PWL(0 0 5n 0 15n 0.2 25n 0)
Rid_c     idle_c_src idle_c 40
Rid_t     idle_t     0      40
Rid_gate  idle_gate  0      1k
Xrx_idle  idle_t idle_c idle_gate idle_s idle_sb vdd 0 dqs_rx

Vop_d     open_d 0 PWL(0 -0.06 5n -0.06 11n 0.06 17n -0.06)
Eop_t     open_t_src 0 VOL='0.125 + v(open_d)/2'
Eop_c     open_c_src 0 VOL='0.125 - v(open_d)/2'
Rop_t     open_t_src open_t 40
Rop_c     open_c_src open_c 40
Rop_gate  vdd        open_gate 1k
Xrx_open  open_t open_c open_gate open_s open_sb vdd 0 dqs_rx

Xld_is    idle_s   vdd ri_a vdd 0 load_nand2
Xld_isb   idle_sb  vdd ri_b vdd 0 load_nand2
Xld_os    open_s   vdd ro_a vdd 0 load_nand2
Xld_osb   open_sb  vdd ro_b vdd 0 load_nand2

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* The run is repeated with the driven levels lifted by 50 mV to show the
* common-mode range. Released legs stay at 0 V in both runs.
.control
set num_threads=1
let fails = 0

foreach shift 0 0.05
  alterparam vshift = $shift
  reset
  let kg_tstop = 4.3n
  print kg_tstop
  tran 0.5p 4.3n 0 0.5p
  let kg_tend = time[length(time)-1]
  print kg_tend
  if kg_tend < 4.299n
    echo FAIL run cut short at vshift $shift
    let fails = fails + 1
  end

  let vsup = v(vdd)[0]
  let vmid = vsup / 2
  let vlow = 0.1 * vsup
  let vhigh90 = 0.9 * vsup
  let vdiff = v(dqs_t) - v(dqs_c)
  set vmid = "$&vmid"

* preamble arrival and settling
  meas tran vpre find v(dqs_c) at=1.45n
  let vpre_half = vpre / 2
  let t_arrive = -1
  meas tran t_arrive when v(dqs_c)=$&vpre_half rise=1 td=0.9n
  let t_sl = -1
  let t_sbh = -1
  meas tran t_sl when v(strobe)=$&vlow fall=1 td=0.9n
  meas tran t_sbh when v(strobe_b)=$&vhigh90 rise=1 td=0.9n
  let t_check = t_arrive + 60p
  meas tran s_max max v(strobe) from=$&t_check to=1.5n
  meas tran sb_min min v(strobe_b) from=$&t_check to=1.5n
  if t_arrive < 0 or t_sl < 0 or t_sbh < 0
    echo FAIL settling not measured at vshift $shift
    let fails = fails + 1
  end
  let settle_s = t_sl - t_arrive
  let settle_sb = t_sbh - t_arrive
  if s_max > vlow or sb_min < vhigh90
    echo FAIL outputs not settled 60 ps after the preamble at vshift $shift
    let fails = fails + 1
  end

* edge delays, duty cycle and skew over the 16 edges
  let d_rise = vector(8)
  let d_fall = vector(8)
  let skew = vector(16)
  let dce_pulse = vector(8)
  let k = 1
  let missing = 0
  while k <= 8
    let tir = -1
    let tif = -1
    let tsr = -1
    let tsf = -1
    let tbr = -1
    let tbf = -1
    meas tran tir when vdiff=0 rise=$&k td=1.3n
    meas tran tif when vdiff=0 fall=$&k td=1.3n
    meas tran tsr when v(strobe)=$vmid rise=$&k td=1.3n
    meas tran tsf when v(strobe)=$vmid fall=$&k td=1.3n
    meas tran tbr when v(strobe_b)=$vmid rise=$&k td=1.3n
    meas tran tbf when v(strobe_b)=$vmid fall=$&k td=1.3n
    if tir < 0 or tif < 0 or tsr < 0 or tsf < 0 or tbr < 0 or tbf < 0
      let missing = missing + 1
    end
    let d_rise[k-1] = tsr - tir
    let d_fall[k-1] = tsf - tif
    let skew[2*k-2] = tbf - tsr
    let skew[2*k-1] = tbr - tsf
    let dce_pulse[k-1] = (tsf - tsr) - (tif - tir)
    let k = k + 1
  end
  if missing > 0
    echo FAIL edge measure missing at vshift $shift
    let fails = fails + 1
  end

  let rise_mean = mean(d_rise)
  let fall_mean = mean(d_fall)
  let delay_worst = vecmax(d_rise)
  if vecmax(d_fall) > delay_worst
    let delay_worst = vecmax(d_fall)
  end
  let dce = fall_mean - rise_mean
  let dce_worst = vecmax(abs(dce_pulse))
  let skew_worst = vecmax(abs(skew))
  let delay_min = vecmin(d_rise)
  if vecmin(d_fall) < delay_min
    let delay_min = vecmin(d_fall)
  end
  if delay_min <= 0 or delay_worst > 25p
    echo FAIL delay outside 0..25 ps at vshift $shift
    let fails = fails + 1
  end
  if dce_worst > 2p
    echo FAIL duty-cycle error over 2 ps at vshift $shift
    let fails = fails + 1
  end
  if skew_worst > 3p
    echo FAIL strobe to strobe_b skew over 3 ps at vshift $shift
    let fails = fails + 1
  end

* supply current and released state
* The window of the first release starts after the supply ramp.
  meas tran i_release avg i(Vrx) from=0.3n to=0.95n
  meas tran i_preamble avg i(Vrx) from=1.1n to=1.45n
  meas tran i_burst avg i(Vrx) from=1.5n to=3.5n
  meas tran s_rel avg v(strobe) from=0.3n to=0.95n
  meas tran sb_rel avg v(strobe_b) from=0.3n to=0.95n
  meas tran s_rel_max max v(strobe) from=0.3n to=0.95n
  meas tran s_rel_min min v(strobe) from=0.3n to=0.95n
  meas tran bump_max max v(dqs_t) from=0.3n to=0.95n
  meas tran s_after avg v(strobe) from=4.1n to=4.3n
  meas tran sb_after avg v(strobe_b) from=4.1n to=4.3n
  let p_burst = -i_burst * vsup

* pad edge, 20-80 %
  meas tran pad_low min v(dqs_t) from=1.5n to=3.4n
  meas tran pad_high max v(dqs_t) from=1.5n to=3.4n
  let v20 = pad_low + 0.2 * (pad_high - pad_low)
  let v80 = pad_low + 0.8 * (pad_high - pad_low)
  meas tran t20 when v(dqs_t)=$&v20 rise=2 td=1.3n
  meas tran t80 when v(dqs_t)=$&v80 rise=2 td=1.3n
  let edge_2080 = t80 - t20

  echo "kg_vshift          $shift"
  echo "kg_pad_low_high    $&pad_low $&pad_high"
  echo "kg_pad_edge_2080   $&edge_2080"
  echo "kg_delay_rise      $&rise_mean"
  echo "kg_delay_fall      $&fall_mean"
  echo "kg_delay_worst     $&delay_worst"
  echo "kg_dce_mean        $&dce"
  echo "kg_dce_worst       $&dce_worst"
  echo "kg_skew_worst      $&skew_worst"
  echo "kg_settle_strobe   $&settle_s"
  echo "kg_settle_strobe_b $&settle_sb"
  echo "kg_settled_levels  $&s_max $&sb_min"
  echo "kg_i_release       $&i_release"
  echo "kg_i_preamble      $&i_preamble"
  echo "kg_i_burst         $&i_burst"
  echo "kg_p_burst         $&p_burst"
  echo "kg_released_levels $&s_rel $&sb_rel"
  echo "kg_released_bumps  $&bump_max $&s_rel_min $&s_rel_max"
  echo "kg_after_release   $&s_after $&sb_after"
end

* ----------------------------------------------------------------------------
* offset and hysteresis on slow ramps
* ----------------------------------------------------------------------------
* Each threshold is the input level at an output crossing, up and down.
* The offset is their mean and the hysteresis their difference.

let kg_tstop = 26n
print kg_tstop
tran 2p 26n 0 2p
let kg_tend = time[length(time)-1]
print kg_tend
let vmid = v(vdd)[0] / 2
set vmid = "$&vmid"
let open_diff = v(open_t) - v(open_c)

meas tran t_idle_up when v(idle_s)=$vmid fall=1 from=5n to=15n
meas tran t_idle_down when v(idle_s)=$vmid rise=1 from=15n to=25n
meas tran idle_up find v(idle_c) at=$&t_idle_up
meas tran idle_down find v(idle_c) at=$&t_idle_down
meas tran t_open_up when v(open_s)=$vmid rise=1 from=5n to=11n
meas tran t_open_down when v(open_s)=$vmid fall=1 from=11n to=17n
meas tran open_up find open_diff at=$&t_open_up
meas tran open_down find open_diff at=$&t_open_down

let idle_offset = 1000 * (idle_up + idle_down) / 2
let idle_hysteresis = 1000 * (idle_up - idle_down)
let open_offset = 1000 * (open_up + open_down) / 2
let open_hysteresis = 1000 * (open_up - open_down)
echo "dqs_rx_idle_offset_mv = $&idle_offset"
echo "dqs_rx_hysteresis_mv = $&idle_hysteresis"
echo "dqs_rx_open_offset_mv = $&open_offset"
echo "dqs_rx_open_hysteresis_mv = $&open_hysteresis"

* The released strobe must read high beyond the pair's 3 sigma and the
* crosstalk, about 40 mV, and the 250 mV preamble must still read low.
if idle_offset < 40 or idle_offset > 150
  echo FAIL idle offset outside 40..150 mV
  let fails = fails + 1
end
if abs(idle_hysteresis) >= idle_offset or abs(open_hysteresis) >= idle_offset
  echo FAIL hysteresis not below the idle offset
  let fails = fails + 1
end

echo "kg_fails           $&fails"
.endc
.end
