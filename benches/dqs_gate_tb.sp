dqs_gate block testbench
* ----------------------------------------------------------------------------
* dqs_gate_tb.sp   Receive-enable gate, all cases in one run
* ----------------------------------------------------------------------------

.include header.spice
.param wire_scale=1
.include ../cells/dqs_gate.sp

* Same solver settings as the transistor lane, which starts from zero with
* the supplies ramping.
.option method=trap minbreak=1e-13

* ============================================================================
* Supplies and clock
* ============================================================================

Vdd    vdd      0    PWL(0 0 100p {vdd})
Vss    vss      0    0
Vclk   clk_drv  vss  PULSE(0 {vdd} 242.5p 15p 15p 110p 250p)
Rclk   clk_drv  clk4g 100

* ============================================================================
* Stimulus
* ============================================================================

* Seven 5 ns windows, one case each: a_ph0, a_ph5, b_short, e_late, d_high,
* c_none, f_force. rst is high for the first 600 ps of every window. The idle
* strobe toggles at random (seed 7) while released, or idles high in a_ph5 and
* d_high. Slot reference t_s is 1125 ps into each window.

Vstrobe     strobe_drv    vss PWL(
+ 0.0p 0  100.0p {vdd}  381.2p {vdd}  396.2p 0  563.4p 0  578.4p {vdd}  620.8p {vdd}
+ 635.8p 0  1375.0p 0  1390.0p {vdd}  1500.0p {vdd}  1515.0p 0  1625.0p 0
+ 1640.0p {vdd}  1750.0p {vdd}  1765.0p 0  1875.0p 0  1890.0p {vdd}  2000.0p {vdd}
+ 2015.0p 0  2125.0p 0  2140.0p {vdd}  2250.0p {vdd}  2265.0p 0  2375.0p 0
+ 2390.0p {vdd}  2500.0p {vdd}  2515.0p 0  2625.0p 0  2640.0p {vdd}  2750.0p {vdd}
+ 2765.0p 0  2875.0p 0  2890.0p {vdd}  3000.0p {vdd}  3015.0p 0  3125.0p 0
+ 3140.0p {vdd}  3250.0p {vdd}  3265.0p 0  3796.6p 0  3811.6p {vdd}  3857.5p {vdd}
+ 3872.5p 0  4080.2p 0  4095.2p {vdd}  4133.7p {vdd}  4148.7p 0  4329.8p 0
+ 4344.8p {vdd}  4395.0p {vdd}  4410.0p 0  4467.6p 0  4482.6p {vdd}  4660.4p {vdd}
+ 4675.4p 0  5000.0p 0  5015.0p {vdd}  6500.0p {vdd}  6515.0p 0  7000.0p 0
+ 7015.0p {vdd}  7125.0p {vdd}  7140.0p 0  7250.0p 0  7265.0p {vdd}  7375.0p {vdd}
+ 7390.0p 0  7500.0p 0  7515.0p {vdd}  7625.0p {vdd}  7640.0p 0  7750.0p 0
+ 7765.0p {vdd}  7875.0p {vdd}  7890.0p 0  8000.0p 0  8015.0p {vdd}  8125.0p {vdd}
+ 8140.0p 0  8250.0p 0  8265.0p {vdd}  8375.0p {vdd}  8390.0p 0  8500.0p 0
+ 8515.0p {vdd}  8625.0p {vdd}  8640.0p 0  8750.0p 0  8765.0p {vdd}  8875.0p {vdd}
+ 8890.0p 0  9631.1p 0  9646.1p {vdd}  9898.1p {vdd}  9913.1p 0  10247.8p 0
+ 10262.8p {vdd}  10430.6p {vdd}  10445.6p 0  10822.0p 0  10837.0p {vdd}  10878.8p {vdd}
+ 10893.8p 0  11625.0p 0  11640.0p {vdd}  11750.0p {vdd}  11765.0p 0  11875.0p 0
+ 11890.0p {vdd}  12000.0p {vdd}  12015.0p 0  12125.0p 0  12140.0p {vdd}  12250.0p {vdd}
+ 12265.0p 0  12375.0p 0  12390.0p {vdd}  12500.0p {vdd}  12515.0p 0  12625.0p 0
+ 12640.0p {vdd}  12750.0p {vdd}  12765.0p 0  12875.0p 0  12890.0p {vdd}  13000.0p {vdd}
+ 13015.0p 0  13125.0p 0  13140.0p {vdd}  13250.0p {vdd}  13265.0p 0  15000.0p 0
+ 15015.0p {vdd}  15190.9p {vdd}  15205.9p 0  15425.5p 0  15440.5p {vdd}  15671.1p {vdd}
+ 15686.1p 0  16375.0p 0  16390.0p {vdd}  16500.0p {vdd}  16515.0p 0  16625.0p 0
+ 16640.0p {vdd}  16750.0p {vdd}  16765.0p 0  16875.0p 0  16890.0p {vdd}  17000.0p {vdd}
+ 17015.0p 0  17125.0p 0  17140.0p {vdd}  17250.0p {vdd}  17265.0p 0  17375.0p 0
+ 17390.0p {vdd}  17500.0p {vdd}  17515.0p 0  17625.0p 0  17640.0p {vdd}  17750.0p {vdd}
+ 17765.0p 0  17875.0p 0  17890.0p {vdd}  18000.0p {vdd}  18015.0p 0  18125.0p 0
+ 18140.0p {vdd}  18250.0p {vdd}  18265.0p 0  18702.1p 0  18717.1p {vdd}  18947.7p {vdd}
+ 18962.7p 0  19055.4p 0  19070.4p {vdd}  19130.4p {vdd}  19145.4p 0  19426.8p 0
+ 19441.8p {vdd}  19670.0p {vdd}  19685.0p 0  19932.8p 0  19947.8p {vdd}  21685.0p {vdd}
+ 21700.0p 0  22185.0p 0  22200.0p {vdd}  22310.0p {vdd}  22325.0p 0  22435.0p 0
+ 22450.0p {vdd}  22560.0p {vdd}  22575.0p 0  22685.0p 0  22700.0p {vdd}  22810.0p {vdd}
+ 22825.0p 0  22935.0p 0  22950.0p {vdd}  23060.0p {vdd}  23075.0p 0  23185.0p 0
+ 23200.0p {vdd}  23310.0p {vdd}  23325.0p 0  23435.0p 0  23450.0p {vdd}  23560.0p {vdd}
+ 23575.0p 0  23685.0p 0  23700.0p {vdd}  23810.0p {vdd}  23825.0p 0  23935.0p 0
+ 23950.0p {vdd}  24060.0p {vdd}  24075.0p 0  24435.0p 0  24450.0p {vdd}  24754.8p {vdd}
+ 24769.8p 0  30000.0p 0  30015.0p {vdd}  30170.2p {vdd}  30185.2p 0  30299.6p 0
+ 30314.6p {vdd}  30404.3p {vdd}  30419.3p 0  30725.1p 0  30740.1p {vdd}  30794.5p {vdd}
+ 30809.5p 0  30942.6p 0  30957.6p {vdd}  31160.9p {vdd}  31175.9p 0  31324.5p 0
+ 31339.5p {vdd}  31500.0p {vdd}  31515.0p 0  32000.0p 0  32015.0p {vdd}  32125.0p {vdd}
+ 32140.0p 0  32250.0p 0  32265.0p {vdd}  32375.0p {vdd}  32390.0p 0  32500.0p 0
+ 32515.0p {vdd}  32625.0p {vdd}  32640.0p 0  32750.0p 0  32765.0p {vdd}  32875.0p {vdd}
+ 32890.0p 0  33000.0p 0  33015.0p {vdd}  33125.0p {vdd}  33140.0p 0  33250.0p 0
+ 33265.0p {vdd}  33375.0p {vdd}  33390.0p 0  33500.0p 0  33515.0p {vdd}  33625.0p {vdd}
+ 33640.0p 0  33750.0p 0  33765.0p {vdd}  33875.0p {vdd}  33890.0p 0  34332.5p 0
+ 34347.5p {vdd}  34523.0p {vdd}  34538.0p 0  34835.6p 0  34850.6p {vdd}  34930.3p {vdd}
+ 34945.3p 0
+ )

Vstrobe_b   strobe_b_drv  vss PWL(
+ 0.0p 0  381.2p 0  396.2p {vdd}  563.4p {vdd}  578.4p 0  620.8p 0
+ 635.8p {vdd}  1375.0p {vdd}  1390.0p 0  1500.0p 0  1515.0p {vdd}  1625.0p {vdd}
+ 1640.0p 0  1750.0p 0  1765.0p {vdd}  1875.0p {vdd}  1890.0p 0  2000.0p 0
+ 2015.0p {vdd}  2125.0p {vdd}  2140.0p 0  2250.0p 0  2265.0p {vdd}  2375.0p {vdd}
+ 2390.0p 0  2500.0p 0  2515.0p {vdd}  2625.0p {vdd}  2640.0p 0  2750.0p 0
+ 2765.0p {vdd}  2875.0p {vdd}  2890.0p 0  3000.0p 0  3015.0p {vdd}  3125.0p {vdd}
+ 3140.0p 0  3250.0p 0  3265.0p {vdd}  3796.6p {vdd}  3811.6p 0  3857.5p 0
+ 3872.5p {vdd}  4080.2p {vdd}  4095.2p 0  4133.7p 0  4148.7p {vdd}  4329.8p {vdd}
+ 4344.8p 0  4395.0p 0  4410.0p {vdd}  4467.6p {vdd}  4482.6p 0  4660.4p 0
+ 4675.4p {vdd}  5000.0p {vdd}  5015.0p 0  6500.0p 0  6515.0p {vdd}  7000.0p {vdd}
+ 7015.0p 0  7125.0p 0  7140.0p {vdd}  7250.0p {vdd}  7265.0p 0  7375.0p 0
+ 7390.0p {vdd}  7500.0p {vdd}  7515.0p 0  7625.0p 0  7640.0p {vdd}  7750.0p {vdd}
+ 7765.0p 0  7875.0p 0  7890.0p {vdd}  8000.0p {vdd}  8015.0p 0  8125.0p 0
+ 8140.0p {vdd}  8250.0p {vdd}  8265.0p 0  8375.0p 0  8390.0p {vdd}  8500.0p {vdd}
+ 8515.0p 0  8625.0p 0  8640.0p {vdd}  8750.0p {vdd}  8765.0p 0  8875.0p 0
+ 8890.0p {vdd}  9631.1p {vdd}  9646.1p 0  9898.1p 0  9913.1p {vdd}  10247.8p {vdd}
+ 10262.8p 0  10430.6p 0  10445.6p {vdd}  10822.0p {vdd}  10837.0p 0  10878.8p 0
+ 10893.8p {vdd}  11625.0p {vdd}  11640.0p 0  11750.0p 0  11765.0p {vdd}  11875.0p {vdd}
+ 11890.0p 0  12000.0p 0  12015.0p {vdd}  12125.0p {vdd}  12140.0p 0  12250.0p 0
+ 12265.0p {vdd}  12375.0p {vdd}  12390.0p 0  12500.0p 0  12515.0p {vdd}  12625.0p {vdd}
+ 12640.0p 0  12750.0p 0  12765.0p {vdd}  12875.0p {vdd}  12890.0p 0  13000.0p 0
+ 13015.0p {vdd}  13125.0p {vdd}  13140.0p 0  13250.0p 0  13265.0p {vdd}  15000.0p {vdd}
+ 15015.0p 0  15190.9p 0  15205.9p {vdd}  15425.5p {vdd}  15440.5p 0  15671.1p 0
+ 15686.1p {vdd}  16375.0p {vdd}  16390.0p 0  16500.0p 0  16515.0p {vdd}  16625.0p {vdd}
+ 16640.0p 0  16750.0p 0  16765.0p {vdd}  16875.0p {vdd}  16890.0p 0  17000.0p 0
+ 17015.0p {vdd}  17125.0p {vdd}  17140.0p 0  17250.0p 0  17265.0p {vdd}  17375.0p {vdd}
+ 17390.0p 0  17500.0p 0  17515.0p {vdd}  17625.0p {vdd}  17640.0p 0  17750.0p 0
+ 17765.0p {vdd}  17875.0p {vdd}  17890.0p 0  18000.0p 0  18015.0p {vdd}  18125.0p {vdd}
+ 18140.0p 0  18250.0p 0  18265.0p {vdd}  18702.1p {vdd}  18717.1p 0  18947.7p 0
+ 18962.7p {vdd}  19055.4p {vdd}  19070.4p 0  19130.4p 0  19145.4p {vdd}  19426.8p {vdd}
+ 19441.8p 0  19670.0p 0  19685.0p {vdd}  19932.8p {vdd}  19947.8p 0  21685.0p 0
+ 21700.0p {vdd}  22185.0p {vdd}  22200.0p 0  22310.0p 0  22325.0p {vdd}  22435.0p {vdd}
+ 22450.0p 0  22560.0p 0  22575.0p {vdd}  22685.0p {vdd}  22700.0p 0  22810.0p 0
+ 22825.0p {vdd}  22935.0p {vdd}  22950.0p 0  23060.0p 0  23075.0p {vdd}  23185.0p {vdd}
+ 23200.0p 0  23310.0p 0  23325.0p {vdd}  23435.0p {vdd}  23450.0p 0  23560.0p 0
+ 23575.0p {vdd}  23685.0p {vdd}  23700.0p 0  23810.0p 0  23825.0p {vdd}  23935.0p {vdd}
+ 23950.0p 0  24060.0p 0  24075.0p {vdd}  24435.0p {vdd}  24450.0p 0  24754.8p 0
+ 24769.8p {vdd}  30000.0p {vdd}  30015.0p 0  30170.2p 0  30185.2p {vdd}  30299.6p {vdd}
+ 30314.6p 0  30404.3p 0  30419.3p {vdd}  30725.1p {vdd}  30740.1p 0  30794.5p 0
+ 30809.5p {vdd}  30942.6p {vdd}  30957.6p 0  31160.9p 0  31175.9p {vdd}  31324.5p {vdd}
+ 31339.5p 0  31500.0p 0  31515.0p {vdd}  32000.0p {vdd}  32015.0p 0  32125.0p 0
+ 32140.0p {vdd}  32250.0p {vdd}  32265.0p 0  32375.0p 0  32390.0p {vdd}  32500.0p {vdd}
+ 32515.0p 0  32625.0p 0  32640.0p {vdd}  32750.0p {vdd}  32765.0p 0  32875.0p 0
+ 32890.0p {vdd}  33000.0p {vdd}  33015.0p 0  33125.0p 0  33140.0p {vdd}  33250.0p {vdd}
+ 33265.0p 0  33375.0p 0  33390.0p {vdd}  33500.0p {vdd}  33515.0p 0  33625.0p 0
+ 33640.0p {vdd}  33750.0p {vdd}  33765.0p 0  33875.0p 0  33890.0p {vdd}  34332.5p {vdd}
+ 34347.5p 0  34523.0p 0  34538.0p {vdd}  34835.6p {vdd}  34850.6p 0  34930.3p 0
+ 34945.3p {vdd}
+ )

Vrst        rst_drv       vss PWL(
+ 0.0p 0  100.0p {vdd}  600.0p {vdd}  615.0p 0  5000.0p 0  5015.0p {vdd}  5600.0p {vdd}
+ 5615.0p 0  10000.0p 0  10015.0p {vdd}  10600.0p {vdd}  10615.0p 0  15000.0p 0
+ 15015.0p {vdd}  15600.0p {vdd}  15615.0p 0  20000.0p 0  20015.0p {vdd}  20600.0p {vdd}
+ 20615.0p 0  25000.0p 0  25015.0p {vdd}  25600.0p {vdd}  25615.0p 0  30000.0p 0
+ 30015.0p {vdd}  30600.0p {vdd}  30615.0p 0
+ )

Vreq        open_req_drv  vss PWL(
+ 0.0p 0  1000.0p 0  1015.0p {vdd}  2000.0p {vdd}  2015.0p 0  6000.0p 0
+ 6015.0p {vdd}  7000.0p {vdd}  7015.0p 0  11000.0p 0  11015.0p {vdd}  12000.0p {vdd}
+ 12015.0p 0  16040.0p 0  16055.0p {vdd}  17040.0p {vdd}  17055.0p 0  21000.0p 0
+ 21015.0p {vdd}  22000.0p {vdd}  22015.0p 0  26000.0p 0  26015.0p {vdd}  27000.0p {vdd}
+ 27015.0p 0
+ )

Vforce      force_drv     vss PWL(
+ 0.0p 0  30700.0p 0  30715.0p {vdd}  34500.0p {vdd}  34515.0p 0
+ )

Vph0        ph0_drv       vss PWL(
+ 0.0p 0  5100.0p 0  5115.0p {vdd}  10100.0p {vdd}  10115.0p 0  25100.0p 0
+ 25115.0p {vdd}  30100.0p {vdd}  30115.0p 0
+ )

Vph1        ph1_drv       vss PWL(
+ 0.0p 0  10100.0p 0  10115.0p {vdd}  15100.0p {vdd}  15115.0p 0  25100.0p 0
+ 25115.0p {vdd}  30100.0p {vdd}  30115.0p 0
+ )

Vph2        ph2_drv       vss PWL(
+ 0.0p 0  5100.0p 0  5115.0p {vdd}  10100.0p {vdd}  10115.0p 0  20100.0p 0
+ 20115.0p {vdd}  25100.0p {vdd}  25115.0p 0
+ )

* receiver output impedance and logic drivers
Rstrobe   strobe_drv    strobe      100
Rstrobe_b strobe_b_drv  strobe_b    100
Rrst      rst_drv       rst         100
Rreq      open_req_drv  open_req    100
Rforce    force_drv     force_open  100
Rph0      ph0_drv       ph0         100
Rph1      ph1_drv       ph1         100
Rph2      ph2_drv       ph2         100

* ============================================================================
* Gate and its loads
* ============================================================================

Xdut strobe strobe_b clk4g open_req ph0 ph1 ph2 force_open rst last_odd
+ gstrobe gstrobe_b gate_open burst_start short_burst vdd vss dqs_gate

* delay line inputs
Xload_e  gstrobe    delay_e   vdd vss dqs_gate_inv wn=4 wp=4
Xload_o  gstrobe_b  delay_o   vdd vss dqs_gate_inv wn=4 wp=4
Cwire_e  gstrobe    vss  1f
Cwire_o  gstrobe_b  vss  1f
Cdly_e   delay_e    vss  1f

* odd path stand-in, about 40 ps to last_odd at tt
Xodd1    delay_o    odd1      vdd vss dqs_gate_inv
Xodd2    odd1       odd2      vdd vss dqs_gate_inv
Xodd3    odd2       last_odd  vdd vss dqs_gate_inv
Codd0    delay_o    vss  1f
Codd1    odd1       vss  1f
Codd2    odd2       vss  1f

* clear inputs of deser4 and word_clock, and the logic
Cburst   burst_start  vss  4f
Cgate    gate_open    vss  1f
Cshort   short_burst  vss  1f

* ============================================================================
* Run and checks
* ============================================================================

.control
tran 2p 35n uic
let kg_tstop = 35n
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend

let vsup = v(vdd)[length(time)-1]
let half = vsup/2
* close window of the specification at tt, and a looser bound elsewhere
if abs(vsup - 0.7) lt 1e-3
  let close_min = 50e-12
  let close_max = 120e-12
else
  let close_min = 20e-12
  let close_max = 200e-12
end

let fail_a_ph0 = 0
let fail_a_ph5 = 0
let fail_b_short = 0
let fail_e_late = 0
let fail_d_high = 0
let fail_c_none = 0
let fail_f_force = 0

* a_ph0
let a_ph0_open = -1
meas tran a_ph0_open when v(gate_open)=$&half rise=1 from=650.0p to=5000.0p
if a_ph0_open lt 0
  echo "check failed: a_ph0 a_ph0_open not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_close = -1
meas tran a_ph0_close when v(gate_open)=$&half fall=1 from=650.0p to=5000.0p
if a_ph0_close lt 0
  echo "check failed: a_ph0 a_ph0_close not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_slot = -1
meas tran a_ph0_slot when v(clk4g)=$&half fall=1 from=1065.0p to=1185.0p
if a_ph0_slot lt 0
  echo "check failed: a_ph0 a_ph0_slot not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_open_delay = a_ph0_open - a_ph0_slot
if not ((a_ph0_open_delay gt 0) and (a_ph0_open_delay lt 125e-12))
  echo "check failed: a_ph0 opening not at the slot edge"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_bs_rise = -1
meas tran a_ph0_bs_rise when v(burst_start)=$&half rise=1 from=650.0p to=5000.0p
if a_ph0_bs_rise lt 0
  echo "check failed: a_ph0 a_ph0_bs_rise not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_bs_fall = -1
meas tran a_ph0_bs_fall when v(burst_start)=$&half fall=1 from=650.0p to=5000.0p
if a_ph0_bs_fall lt 0
  echo "check failed: a_ph0 a_ph0_bs_fall not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_burst_start_width = a_ph0_bs_fall - a_ph0_bs_rise
if not ((a_ph0_burst_start_width gt 40e-12) and (a_ph0_burst_start_width lt 80e-12))
  echo "check failed: a_ph0 burst_start width"
  let fail_a_ph0 = fail_a_ph0 + 1
end
if not (abs(a_ph0_bs_rise - a_ph0_open) lt 30e-12)
  echo "check failed: a_ph0 burst_start not at opening"
  let fail_a_ph0 = fail_a_ph0 + 1
end
meas tran a_ph0_burst_start_max max v(burst_start) from=1525.0p to=5000.0p
if not (a_ph0_burst_start_max lt 0.1*vsup)
  echo "check failed: a_ph0 burst_start not quiet after the pulse"
  let fail_a_ph0 = fail_a_ph0 + 1
end
meas tran a_ph0_gstrobe_max max v(gstrobe) from=650.0p to=1355.0p
if not (a_ph0_gstrobe_max lt 0.1*vsup)
  echo "check failed: a_ph0 gstrobe not quiet before the burst"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_strobe_r1 = -1
meas tran a_ph0_strobe_r1 when v(strobe)=$&half rise=1 from=875.0p to=5000.0p
if a_ph0_strobe_r1 lt 0
  echo "check failed: a_ph0 a_ph0_strobe_r1 not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_strobe_rk = -1
meas tran a_ph0_strobe_rk when v(strobe)=$&half rise=8 from=875.0p to=5000.0p
if a_ph0_strobe_rk lt 0
  echo "check failed: a_ph0 a_ph0_strobe_rk not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_strobe_f1 = -1
meas tran a_ph0_strobe_f1 when v(strobe)=$&half fall=1 from=975.0p to=5000.0p
if a_ph0_strobe_f1 lt 0
  echo "check failed: a_ph0 a_ph0_strobe_f1 not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_strobe_fk = -1
meas tran a_ph0_strobe_fk when v(strobe)=$&half fall=8 from=975.0p to=5000.0p
if a_ph0_strobe_fk lt 0
  echo "check failed: a_ph0 a_ph0_strobe_fk not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_gs_r1 = -1
meas tran a_ph0_gs_r1 when v(gstrobe)=$&half rise=1 from=650.0p to=5000.0p
if a_ph0_gs_r1 lt 0
  echo "check failed: a_ph0 a_ph0_gs_r1 not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_gs_rk = -1
meas tran a_ph0_gs_rk when v(gstrobe)=$&half rise=8 from=650.0p to=5000.0p
if a_ph0_gs_rk lt 0
  echo "check failed: a_ph0 a_ph0_gs_rk not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_gsb_r1 = -1
meas tran a_ph0_gsb_r1 when v(gstrobe_b)=$&half rise=1 from=650.0p to=5000.0p
if a_ph0_gsb_r1 lt 0
  echo "check failed: a_ph0 a_ph0_gsb_r1 not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_gsb_rk = -1
meas tran a_ph0_gsb_rk when v(gstrobe_b)=$&half rise=8 from=650.0p to=5000.0p
if a_ph0_gsb_rk lt 0
  echo "check failed: a_ph0 a_ph0_gsb_rk not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
if not (abs(a_ph0_gs_r1 - a_ph0_strobe_r1 - 15e-12) lt 15e-12)
  echo "check failed: a_ph0 first gstrobe edge is not the first strobe edge"
  let fail_a_ph0 = fail_a_ph0 + 1
end
if not (abs(a_ph0_gs_rk - a_ph0_strobe_rk - 15e-12) lt 15e-12)
  echo "check failed: a_ph0 last gstrobe edge is not the last strobe edge"
  let fail_a_ph0 = fail_a_ph0 + 1
end
if not (abs(a_ph0_gsb_r1 - a_ph0_strobe_f1 - 15e-12) lt 15e-12)
  echo "check failed: a_ph0 first gstrobe_b edge is not the first strobe fall"
  let fail_a_ph0 = fail_a_ph0 + 1
end
if not (abs(a_ph0_gsb_rk - a_ph0_strobe_fk - 15e-12) lt 15e-12)
  echo "check failed: a_ph0 last gstrobe_b edge is not the last strobe fall"
  let fail_a_ph0 = fail_a_ph0 + 1
end
meas tran a_ph0_gstrobe_b_max max v(gstrobe_b) from=650.0p to=1475.0p
if not (a_ph0_gstrobe_b_max lt 0.1*vsup)
  echo "check failed: a_ph0 gstrobe_b not quiet before the first strobe fall"
  let fail_a_ph0 = fail_a_ph0 + 1
end
meas tran a_ph0_short_burst_max max v(short_burst) from=650.0p to=4900.0p
if not (a_ph0_short_burst_max lt 0.1*vsup)
  echo "check failed: a_ph0 short_burst not quiet "
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_last_odd8 = -1
meas tran a_ph0_last_odd8 when v(last_odd)=$&half rise=8 from=650.0p to=5000.0p
if a_ph0_last_odd8 lt 0
  echo "check failed: a_ph0 a_ph0_last_odd8 not found"
  let fail_a_ph0 = fail_a_ph0 + 1
end
let a_ph0_close_delay = a_ph0_close - a_ph0_last_odd8
if not ((a_ph0_close_delay gt close_min) and (a_ph0_close_delay lt close_max))
  echo "check failed: a_ph0 close delay after the 8th last_odd edge"
  let fail_a_ph0 = fail_a_ph0 + 1
end
meas tran a_ph0_gstrobe_max max v(gstrobe) from=3325.0p to=5000.0p
if not (a_ph0_gstrobe_max lt 0.1*vsup)
  echo "check failed: a_ph0 gstrobe not quiet after close"
  let fail_a_ph0 = fail_a_ph0 + 1
end
* gstrobe_b follows strobe_b until the close reaches odd_closed
let a_ph0_quiet_from = a_ph0_close + 100e-12
meas tran a_ph0_gstrobe_b_max max v(gstrobe_b) from=$&a_ph0_quiet_from to=5000.0p
if not (a_ph0_gstrobe_b_max lt 0.1*vsup)
  echo "check failed: a_ph0 gstrobe_b not quiet after close"
  let fail_a_ph0 = fail_a_ph0 + 1
end

* a_ph5
let a_ph5_open = -1
meas tran a_ph5_open when v(gate_open)=$&half rise=1 from=5650.0p to=10000.0p
if a_ph5_open lt 0
  echo "check failed: a_ph5 a_ph5_open not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_close = -1
meas tran a_ph5_close when v(gate_open)=$&half fall=1 from=5650.0p to=10000.0p
if a_ph5_close lt 0
  echo "check failed: a_ph5 a_ph5_close not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_slot = -1
meas tran a_ph5_slot when v(clk4g)=$&half rise=1 from=6690.0p to=6810.0p
if a_ph5_slot lt 0
  echo "check failed: a_ph5 a_ph5_slot not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_open_delay = a_ph5_open - a_ph5_slot
if not ((a_ph5_open_delay gt 0) and (a_ph5_open_delay lt 125e-12))
  echo "check failed: a_ph5 opening not at the slot edge"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_bs_rise = -1
meas tran a_ph5_bs_rise when v(burst_start)=$&half rise=1 from=5650.0p to=10000.0p
if a_ph5_bs_rise lt 0
  echo "check failed: a_ph5 a_ph5_bs_rise not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_bs_fall = -1
meas tran a_ph5_bs_fall when v(burst_start)=$&half fall=1 from=5650.0p to=10000.0p
if a_ph5_bs_fall lt 0
  echo "check failed: a_ph5 a_ph5_bs_fall not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_burst_start_width = a_ph5_bs_fall - a_ph5_bs_rise
if not ((a_ph5_burst_start_width gt 40e-12) and (a_ph5_burst_start_width lt 80e-12))
  echo "check failed: a_ph5 burst_start width"
  let fail_a_ph5 = fail_a_ph5 + 1
end
if not (abs(a_ph5_bs_rise - a_ph5_open) lt 30e-12)
  echo "check failed: a_ph5 burst_start not at opening"
  let fail_a_ph5 = fail_a_ph5 + 1
end
meas tran a_ph5_burst_start_max max v(burst_start) from=7150.0p to=10000.0p
if not (a_ph5_burst_start_max lt 0.1*vsup)
  echo "check failed: a_ph5 burst_start not quiet after the pulse"
  let fail_a_ph5 = fail_a_ph5 + 1
end
meas tran a_ph5_gstrobe_max max v(gstrobe) from=5650.0p to=6980.0p
if not (a_ph5_gstrobe_max lt 0.1*vsup)
  echo "check failed: a_ph5 gstrobe not quiet before the burst"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_strobe_r1 = -1
meas tran a_ph5_strobe_r1 when v(strobe)=$&half rise=1 from=6500.0p to=10000.0p
if a_ph5_strobe_r1 lt 0
  echo "check failed: a_ph5 a_ph5_strobe_r1 not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_strobe_rk = -1
meas tran a_ph5_strobe_rk when v(strobe)=$&half rise=8 from=6500.0p to=10000.0p
if a_ph5_strobe_rk lt 0
  echo "check failed: a_ph5 a_ph5_strobe_rk not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_strobe_f1 = -1
meas tran a_ph5_strobe_f1 when v(strobe)=$&half fall=1 from=6600.0p to=10000.0p
if a_ph5_strobe_f1 lt 0
  echo "check failed: a_ph5 a_ph5_strobe_f1 not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_strobe_fk = -1
meas tran a_ph5_strobe_fk when v(strobe)=$&half fall=8 from=6600.0p to=10000.0p
if a_ph5_strobe_fk lt 0
  echo "check failed: a_ph5 a_ph5_strobe_fk not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_gs_r1 = -1
meas tran a_ph5_gs_r1 when v(gstrobe)=$&half rise=1 from=5650.0p to=10000.0p
if a_ph5_gs_r1 lt 0
  echo "check failed: a_ph5 a_ph5_gs_r1 not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_gs_rk = -1
meas tran a_ph5_gs_rk when v(gstrobe)=$&half rise=8 from=5650.0p to=10000.0p
if a_ph5_gs_rk lt 0
  echo "check failed: a_ph5 a_ph5_gs_rk not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_gsb_r1 = -1
meas tran a_ph5_gsb_r1 when v(gstrobe_b)=$&half rise=1 from=5650.0p to=10000.0p
if a_ph5_gsb_r1 lt 0
  echo "check failed: a_ph5 a_ph5_gsb_r1 not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_gsb_rk = -1
meas tran a_ph5_gsb_rk when v(gstrobe_b)=$&half rise=8 from=5650.0p to=10000.0p
if a_ph5_gsb_rk lt 0
  echo "check failed: a_ph5 a_ph5_gsb_rk not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
if not (abs(a_ph5_gs_r1 - a_ph5_strobe_r1 - 15e-12) lt 15e-12)
  echo "check failed: a_ph5 first gstrobe edge is not the first strobe edge"
  let fail_a_ph5 = fail_a_ph5 + 1
end
if not (abs(a_ph5_gs_rk - a_ph5_strobe_rk - 15e-12) lt 15e-12)
  echo "check failed: a_ph5 last gstrobe edge is not the last strobe edge"
  let fail_a_ph5 = fail_a_ph5 + 1
end
if not (abs(a_ph5_gsb_r1 - a_ph5_strobe_f1 - 15e-12) lt 15e-12)
  echo "check failed: a_ph5 first gstrobe_b edge is not the first strobe fall"
  let fail_a_ph5 = fail_a_ph5 + 1
end
if not (abs(a_ph5_gsb_rk - a_ph5_strobe_fk - 15e-12) lt 15e-12)
  echo "check failed: a_ph5 last gstrobe_b edge is not the last strobe fall"
  let fail_a_ph5 = fail_a_ph5 + 1
end
meas tran a_ph5_gstrobe_b_max max v(gstrobe_b) from=5650.0p to=7100.0p
if not (a_ph5_gstrobe_b_max lt 0.1*vsup)
  echo "check failed: a_ph5 gstrobe_b not quiet before the first strobe fall"
  let fail_a_ph5 = fail_a_ph5 + 1
end
meas tran a_ph5_short_burst_max max v(short_burst) from=5650.0p to=9900.0p
if not (a_ph5_short_burst_max lt 0.1*vsup)
  echo "check failed: a_ph5 short_burst not quiet "
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_last_odd8 = -1
meas tran a_ph5_last_odd8 when v(last_odd)=$&half rise=8 from=5650.0p to=10000.0p
if a_ph5_last_odd8 lt 0
  echo "check failed: a_ph5 a_ph5_last_odd8 not found"
  let fail_a_ph5 = fail_a_ph5 + 1
end
let a_ph5_close_delay = a_ph5_close - a_ph5_last_odd8
if not ((a_ph5_close_delay gt close_min) and (a_ph5_close_delay lt close_max))
  echo "check failed: a_ph5 close delay after the 8th last_odd edge"
  let fail_a_ph5 = fail_a_ph5 + 1
end
meas tran a_ph5_gstrobe_max max v(gstrobe) from=8950.0p to=10000.0p
if not (a_ph5_gstrobe_max lt 0.1*vsup)
  echo "check failed: a_ph5 gstrobe not quiet after close"
  let fail_a_ph5 = fail_a_ph5 + 1
end
* gstrobe_b follows strobe_b until the close reaches odd_closed
let a_ph5_quiet_from = a_ph5_close + 100e-12
meas tran a_ph5_gstrobe_b_max max v(gstrobe_b) from=$&a_ph5_quiet_from to=10000.0p
if not (a_ph5_gstrobe_b_max lt 0.1*vsup)
  echo "check failed: a_ph5 gstrobe_b not quiet after close"
  let fail_a_ph5 = fail_a_ph5 + 1
end

* b_short
let b_short_open = -1
meas tran b_short_open when v(gate_open)=$&half rise=1 from=10650.0p to=15000.0p
if b_short_open lt 0
  echo "check failed: b_short b_short_open not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_close = -1
meas tran b_short_close when v(gate_open)=$&half fall=1 from=10650.0p to=15000.0p
if b_short_close lt 0
  echo "check failed: b_short b_short_close not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_slot = -1
meas tran b_short_slot when v(clk4g)=$&half fall=1 from=11315.0p to=11435.0p
if b_short_slot lt 0
  echo "check failed: b_short b_short_slot not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_open_delay = b_short_open - b_short_slot
if not ((b_short_open_delay gt 0) and (b_short_open_delay lt 125e-12))
  echo "check failed: b_short opening not at the slot edge"
  let fail_b_short = fail_b_short + 1
end
let b_short_bs_rise = -1
meas tran b_short_bs_rise when v(burst_start)=$&half rise=1 from=10650.0p to=15000.0p
if b_short_bs_rise lt 0
  echo "check failed: b_short b_short_bs_rise not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_bs_fall = -1
meas tran b_short_bs_fall when v(burst_start)=$&half fall=1 from=10650.0p to=15000.0p
if b_short_bs_fall lt 0
  echo "check failed: b_short b_short_bs_fall not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_burst_start_width = b_short_bs_fall - b_short_bs_rise
if not ((b_short_burst_start_width gt 40e-12) and (b_short_burst_start_width lt 80e-12))
  echo "check failed: b_short burst_start width"
  let fail_b_short = fail_b_short + 1
end
if not (abs(b_short_bs_rise - b_short_open) lt 30e-12)
  echo "check failed: b_short burst_start not at opening"
  let fail_b_short = fail_b_short + 1
end
meas tran b_short_burst_start_max max v(burst_start) from=11775.0p to=15000.0p
if not (b_short_burst_start_max lt 0.1*vsup)
  echo "check failed: b_short burst_start not quiet after the pulse"
  let fail_b_short = fail_b_short + 1
end
meas tran b_short_gstrobe_max max v(gstrobe) from=10650.0p to=11605.0p
if not (b_short_gstrobe_max lt 0.1*vsup)
  echo "check failed: b_short gstrobe not quiet before the burst"
  let fail_b_short = fail_b_short + 1
end
let b_short_strobe_r1 = -1
meas tran b_short_strobe_r1 when v(strobe)=$&half rise=1 from=11125.0p to=15000.0p
if b_short_strobe_r1 lt 0
  echo "check failed: b_short b_short_strobe_r1 not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_strobe_rk = -1
meas tran b_short_strobe_rk when v(strobe)=$&half rise=7 from=11125.0p to=15000.0p
if b_short_strobe_rk lt 0
  echo "check failed: b_short b_short_strobe_rk not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_strobe_f1 = -1
meas tran b_short_strobe_f1 when v(strobe)=$&half fall=1 from=11225.0p to=15000.0p
if b_short_strobe_f1 lt 0
  echo "check failed: b_short b_short_strobe_f1 not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_strobe_fk = -1
meas tran b_short_strobe_fk when v(strobe)=$&half fall=7 from=11225.0p to=15000.0p
if b_short_strobe_fk lt 0
  echo "check failed: b_short b_short_strobe_fk not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_gs_r1 = -1
meas tran b_short_gs_r1 when v(gstrobe)=$&half rise=1 from=10650.0p to=15000.0p
if b_short_gs_r1 lt 0
  echo "check failed: b_short b_short_gs_r1 not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_gs_rk = -1
meas tran b_short_gs_rk when v(gstrobe)=$&half rise=7 from=10650.0p to=15000.0p
if b_short_gs_rk lt 0
  echo "check failed: b_short b_short_gs_rk not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_gsb_r1 = -1
meas tran b_short_gsb_r1 when v(gstrobe_b)=$&half rise=1 from=10650.0p to=15000.0p
if b_short_gsb_r1 lt 0
  echo "check failed: b_short b_short_gsb_r1 not found"
  let fail_b_short = fail_b_short + 1
end
let b_short_gsb_rk = -1
meas tran b_short_gsb_rk when v(gstrobe_b)=$&half rise=7 from=10650.0p to=15000.0p
if b_short_gsb_rk lt 0
  echo "check failed: b_short b_short_gsb_rk not found"
  let fail_b_short = fail_b_short + 1
end
if not (abs(b_short_gs_r1 - b_short_strobe_r1 - 15e-12) lt 15e-12)
  echo "check failed: b_short first gstrobe edge is not the first strobe edge"
  let fail_b_short = fail_b_short + 1
end
if not (abs(b_short_gs_rk - b_short_strobe_rk - 15e-12) lt 15e-12)
  echo "check failed: b_short last gstrobe edge is not the last strobe edge"
  let fail_b_short = fail_b_short + 1
end
if not (abs(b_short_gsb_r1 - b_short_strobe_f1 - 15e-12) lt 15e-12)
  echo "check failed: b_short first gstrobe_b edge is not the first strobe fall"
  let fail_b_short = fail_b_short + 1
end
if not (abs(b_short_gsb_rk - b_short_strobe_fk - 15e-12) lt 15e-12)
  echo "check failed: b_short last gstrobe_b edge is not the last strobe fall"
  let fail_b_short = fail_b_short + 1
end
meas tran b_short_gstrobe_b_max max v(gstrobe_b) from=10650.0p to=11725.0p
if not (b_short_gstrobe_b_max lt 0.1*vsup)
  echo "check failed: b_short gstrobe_b not quiet before the first strobe fall"
  let fail_b_short = fail_b_short + 1
end
let b_short_timeout = b_short_close - b_short_open
if not (abs(b_short_timeout - 2625e-12) lt 30e-12)
  echo "check failed: b_short time-out"
  let fail_b_short = fail_b_short + 1
end
meas tran b_short_short_burst_at find v(short_burst) at=14950.0p
if not (b_short_short_burst_at gt 0.9*vsup)
  echo "check failed: b_short short_burst not set by the time-out"
  let fail_b_short = fail_b_short + 1
end
meas tran e_late_short_burst_at find v(short_burst) at=15590.0p
if not (e_late_short_burst_at lt 0.1*vsup)
  echo "check failed: e_late short_burst not cleared by rst"
  let fail_e_late = fail_e_late + 1
end
meas tran b_short_gstrobe_max max v(gstrobe) from=14100.0p to=15000.0p
if not (b_short_gstrobe_max lt 0.1*vsup)
  echo "check failed: b_short gstrobe not quiet after the time-out"
  let fail_b_short = fail_b_short + 1
end
meas tran b_short_gstrobe_b_max max v(gstrobe_b) from=14250.0p to=15000.0p
if not (b_short_gstrobe_b_max lt 0.1*vsup)
  echo "check failed: b_short gstrobe_b not quiet after the time-out"
  let fail_b_short = fail_b_short + 1
end

* e_late
let e_late_open = -1
meas tran e_late_open when v(gate_open)=$&half rise=1 from=15650.0p to=20000.0p
if e_late_open lt 0
  echo "check failed: e_late e_late_open not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_close = -1
meas tran e_late_close when v(gate_open)=$&half fall=1 from=15650.0p to=20000.0p
if e_late_close lt 0
  echo "check failed: e_late e_late_close not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_slot = -1
meas tran e_late_slot when v(clk4g)=$&half fall=1 from=16065.0p to=16185.0p
if e_late_slot lt 0
  echo "check failed: e_late e_late_slot not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_open_delay = e_late_open - e_late_slot
if not ((e_late_open_delay gt 0) and (e_late_open_delay lt 125e-12))
  echo "check failed: e_late opening not at the slot edge"
  let fail_e_late = fail_e_late + 1
end
let e_late_bs_rise = -1
meas tran e_late_bs_rise when v(burst_start)=$&half rise=1 from=15650.0p to=20000.0p
if e_late_bs_rise lt 0
  echo "check failed: e_late e_late_bs_rise not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_bs_fall = -1
meas tran e_late_bs_fall when v(burst_start)=$&half fall=1 from=15650.0p to=20000.0p
if e_late_bs_fall lt 0
  echo "check failed: e_late e_late_bs_fall not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_burst_start_width = e_late_bs_fall - e_late_bs_rise
if not ((e_late_burst_start_width gt 40e-12) and (e_late_burst_start_width lt 80e-12))
  echo "check failed: e_late burst_start width"
  let fail_e_late = fail_e_late + 1
end
if not (abs(e_late_bs_rise - e_late_open) lt 30e-12)
  echo "check failed: e_late burst_start not at opening"
  let fail_e_late = fail_e_late + 1
end
meas tran e_late_burst_start_max max v(burst_start) from=16525.0p to=20000.0p
if not (e_late_burst_start_max lt 0.1*vsup)
  echo "check failed: e_late burst_start not quiet after the pulse"
  let fail_e_late = fail_e_late + 1
end
meas tran e_late_gstrobe_max max v(gstrobe) from=15650.0p to=16355.0p
if not (e_late_gstrobe_max lt 0.1*vsup)
  echo "check failed: e_late gstrobe not quiet before the burst"
  let fail_e_late = fail_e_late + 1
end
let e_late_strobe_r1 = -1
meas tran e_late_strobe_r1 when v(strobe)=$&half rise=1 from=15875.0p to=20000.0p
if e_late_strobe_r1 lt 0
  echo "check failed: e_late e_late_strobe_r1 not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_strobe_rk = -1
meas tran e_late_strobe_rk when v(strobe)=$&half rise=8 from=15875.0p to=20000.0p
if e_late_strobe_rk lt 0
  echo "check failed: e_late e_late_strobe_rk not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_strobe_f1 = -1
meas tran e_late_strobe_f1 when v(strobe)=$&half fall=1 from=15975.0p to=20000.0p
if e_late_strobe_f1 lt 0
  echo "check failed: e_late e_late_strobe_f1 not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_strobe_fk = -1
meas tran e_late_strobe_fk when v(strobe)=$&half fall=8 from=15975.0p to=20000.0p
if e_late_strobe_fk lt 0
  echo "check failed: e_late e_late_strobe_fk not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_gs_r1 = -1
meas tran e_late_gs_r1 when v(gstrobe)=$&half rise=1 from=15650.0p to=20000.0p
if e_late_gs_r1 lt 0
  echo "check failed: e_late e_late_gs_r1 not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_gs_rk = -1
meas tran e_late_gs_rk when v(gstrobe)=$&half rise=8 from=15650.0p to=20000.0p
if e_late_gs_rk lt 0
  echo "check failed: e_late e_late_gs_rk not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_gsb_r1 = -1
meas tran e_late_gsb_r1 when v(gstrobe_b)=$&half rise=1 from=15650.0p to=20000.0p
if e_late_gsb_r1 lt 0
  echo "check failed: e_late e_late_gsb_r1 not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_gsb_rk = -1
meas tran e_late_gsb_rk when v(gstrobe_b)=$&half rise=8 from=15650.0p to=20000.0p
if e_late_gsb_rk lt 0
  echo "check failed: e_late e_late_gsb_rk not found"
  let fail_e_late = fail_e_late + 1
end
if not (abs(e_late_gs_r1 - e_late_strobe_r1 - 15e-12) lt 15e-12)
  echo "check failed: e_late first gstrobe edge is not the first strobe edge"
  let fail_e_late = fail_e_late + 1
end
if not (abs(e_late_gs_rk - e_late_strobe_rk - 15e-12) lt 15e-12)
  echo "check failed: e_late last gstrobe edge is not the last strobe edge"
  let fail_e_late = fail_e_late + 1
end
if not (abs(e_late_gsb_r1 - e_late_strobe_f1 - 15e-12) lt 15e-12)
  echo "check failed: e_late first gstrobe_b edge is not the first strobe fall"
  let fail_e_late = fail_e_late + 1
end
if not (abs(e_late_gsb_rk - e_late_strobe_fk - 15e-12) lt 15e-12)
  echo "check failed: e_late last gstrobe_b edge is not the last strobe fall"
  let fail_e_late = fail_e_late + 1
end
meas tran e_late_gstrobe_b_max max v(gstrobe_b) from=15650.0p to=16475.0p
if not (e_late_gstrobe_b_max lt 0.1*vsup)
  echo "check failed: e_late gstrobe_b not quiet before the first strobe fall"
  let fail_e_late = fail_e_late + 1
end
meas tran e_late_short_burst_max max v(short_burst) from=15650.0p to=19900.0p
if not (e_late_short_burst_max lt 0.1*vsup)
  echo "check failed: e_late short_burst not quiet "
  let fail_e_late = fail_e_late + 1
end
let e_late_last_odd8 = -1
meas tran e_late_last_odd8 when v(last_odd)=$&half rise=8 from=15650.0p to=20000.0p
if e_late_last_odd8 lt 0
  echo "check failed: e_late e_late_last_odd8 not found"
  let fail_e_late = fail_e_late + 1
end
let e_late_close_delay = e_late_close - e_late_last_odd8
if not ((e_late_close_delay gt close_min) and (e_late_close_delay lt close_max))
  echo "check failed: e_late close delay after the 8th last_odd edge"
  let fail_e_late = fail_e_late + 1
end
meas tran e_late_gstrobe_max max v(gstrobe) from=18325.0p to=20000.0p
if not (e_late_gstrobe_max lt 0.1*vsup)
  echo "check failed: e_late gstrobe not quiet after close"
  let fail_e_late = fail_e_late + 1
end
* gstrobe_b follows strobe_b until the close reaches odd_closed
let e_late_quiet_from = e_late_close + 100e-12
meas tran e_late_gstrobe_b_max max v(gstrobe_b) from=$&e_late_quiet_from to=20000.0p
if not (e_late_gstrobe_b_max lt 0.1*vsup)
  echo "check failed: e_late gstrobe_b not quiet after close"
  let fail_e_late = fail_e_late + 1
end
let launch_shift = (e_late_open - 15000.0e-12) - (a_ph0_open - 0)
if not (abs(launch_shift) lt 5e-12)
  echo "check failed: e_late opening moved with the launch time"
  let fail_e_late = fail_e_late + 1
end

* d_high
meas tran d_high_gate_open_max max v(gate_open) from=20650.0p to=25000.0p
if not (d_high_gate_open_max lt 0.1*vsup)
  echo "check failed: d_high gate_open not quiet with the strobe high at the slot"
  let fail_d_high = fail_d_high + 1
end
meas tran d_high_gstrobe_max max v(gstrobe) from=20650.0p to=25000.0p
if not (d_high_gstrobe_max lt 0.1*vsup)
  echo "check failed: d_high gstrobe not quiet with the strobe high at the slot"
  let fail_d_high = fail_d_high + 1
end
meas tran d_high_gstrobe_b_max max v(gstrobe_b) from=20650.0p to=25000.0p
if not (d_high_gstrobe_b_max lt 0.1*vsup)
  echo "check failed: d_high gstrobe_b not quiet with the strobe high at the slot"
  let fail_d_high = fail_d_high + 1
end
meas tran d_high_burst_start_max max v(burst_start) from=20650.0p to=25000.0p
if not (d_high_burst_start_max lt 0.1*vsup)
  echo "check failed: d_high burst_start not quiet with the strobe high at the slot"
  let fail_d_high = fail_d_high + 1
end

* c_none
let c_none_open = -1
meas tran c_none_open when v(gate_open)=$&half rise=1 from=25650.0p to=30000.0p
if c_none_open lt 0
  echo "check failed: c_none c_none_open not found"
  let fail_c_none = fail_c_none + 1
end
let c_none_close = -1
meas tran c_none_close when v(gate_open)=$&half fall=1 from=25650.0p to=30000.0p
if c_none_close lt 0
  echo "check failed: c_none c_none_close not found"
  let fail_c_none = fail_c_none + 1
end
let c_none_slot = -1
meas tran c_none_slot when v(clk4g)=$&half rise=1 from=26440.0p to=26560.0p
if c_none_slot lt 0
  echo "check failed: c_none c_none_slot not found"
  let fail_c_none = fail_c_none + 1
end
let c_none_open_delay = c_none_open - c_none_slot
if not ((c_none_open_delay gt 0) and (c_none_open_delay lt 125e-12))
  echo "check failed: c_none opening not at the slot edge"
  let fail_c_none = fail_c_none + 1
end
let c_none_bs_rise = -1
meas tran c_none_bs_rise when v(burst_start)=$&half rise=1 from=25650.0p to=30000.0p
if c_none_bs_rise lt 0
  echo "check failed: c_none c_none_bs_rise not found"
  let fail_c_none = fail_c_none + 1
end
let c_none_bs_fall = -1
meas tran c_none_bs_fall when v(burst_start)=$&half fall=1 from=25650.0p to=30000.0p
if c_none_bs_fall lt 0
  echo "check failed: c_none c_none_bs_fall not found"
  let fail_c_none = fail_c_none + 1
end
let c_none_burst_start_width = c_none_bs_fall - c_none_bs_rise
if not ((c_none_burst_start_width gt 40e-12) and (c_none_burst_start_width lt 80e-12))
  echo "check failed: c_none burst_start width"
  let fail_c_none = fail_c_none + 1
end
if not (abs(c_none_bs_rise - c_none_open) lt 30e-12)
  echo "check failed: c_none burst_start not at opening"
  let fail_c_none = fail_c_none + 1
end
meas tran c_none_burst_start_max max v(burst_start) from=26900.0p to=30000.0p
if not (c_none_burst_start_max lt 0.1*vsup)
  echo "check failed: c_none burst_start not quiet after the pulse"
  let fail_c_none = fail_c_none + 1
end
meas tran c_none_gstrobe_max max v(gstrobe) from=25650.0p to=26800.0p
if not (c_none_gstrobe_max lt 0.1*vsup)
  echo "check failed: c_none gstrobe not quiet before the burst"
  let fail_c_none = fail_c_none + 1
end
let c_none_timeout = c_none_close - c_none_open
if not (abs(c_none_timeout - 2625e-12) lt 30e-12)
  echo "check failed: c_none time-out"
  let fail_c_none = fail_c_none + 1
end
meas tran c_none_short_burst_at find v(short_burst) at=29950.0p
if not (c_none_short_burst_at gt 0.9*vsup)
  echo "check failed: c_none short_burst not set by the time-out"
  let fail_c_none = fail_c_none + 1
end
meas tran f_force_short_burst_at find v(short_burst) at=30590.0p
if not (f_force_short_burst_at lt 0.1*vsup)
  echo "check failed: f_force short_burst not cleared by rst"
  let fail_f_force = fail_f_force + 1
end
meas tran c_none_gstrobe_max max v(gstrobe) from=25650.0p to=30000.0p
if not (c_none_gstrobe_max lt 0.1*vsup)
  echo "check failed: c_none gstrobe not quiet "
  let fail_c_none = fail_c_none + 1
end
meas tran c_none_gstrobe_b_max max v(gstrobe_b) from=25650.0p to=30000.0p
if not (c_none_gstrobe_b_max lt 0.1*vsup)
  echo "check failed: c_none gstrobe_b not quiet "
  let fail_c_none = fail_c_none + 1
end

* f_force
* 11 strobe rises and 10 falls while forced
let f_force_strobe_r1 = -1
meas tran f_force_strobe_r1 when v(strobe)=$&half rise=1 from=30800.0p to=34450.0p
if f_force_strobe_r1 lt 0
  echo "check failed: f_force f_force_strobe_r1 not found"
  let fail_f_force = fail_f_force + 1
end
let f_force_strobe_rk = -1
meas tran f_force_strobe_rk when v(strobe)=$&half rise=11 from=30800.0p to=34450.0p
if f_force_strobe_rk lt 0
  echo "check failed: f_force f_force_strobe_rk not found"
  let fail_f_force = fail_f_force + 1
end
let f_force_gs_r1 = -1
meas tran f_force_gs_r1 when v(gstrobe)=$&half rise=1 from=30800.0p to=34480.0p
if f_force_gs_r1 lt 0
  echo "check failed: f_force f_force_gs_r1 not found"
  let fail_f_force = fail_f_force + 1
end
let f_force_gs_rk = -1
meas tran f_force_gs_rk when v(gstrobe)=$&half rise=11 from=30800.0p to=34480.0p
if f_force_gs_rk lt 0
  echo "check failed: f_force f_force_gs_rk not found"
  let fail_f_force = fail_f_force + 1
end
let f_force_strobe_fk = -1
meas tran f_force_strobe_fk when v(strobe)=$&half fall=10 from=30947.6p to=34450.0p
if f_force_strobe_fk lt 0
  echo "check failed: f_force f_force_strobe_fk not found"
  let fail_f_force = fail_f_force + 1
end
let f_force_gsb_rk = -1
meas tran f_force_gsb_rk when v(gstrobe_b)=$&half rise=10 from=30947.6p to=34480.0p
if f_force_gsb_rk lt 0
  echo "check failed: f_force f_force_gsb_rk not found"
  let fail_f_force = fail_f_force + 1
end
if not (abs(f_force_gs_r1 - f_force_strobe_r1 - 15e-12) lt 15e-12)
  echo "check failed: f_force first forced edge"
  let fail_f_force = fail_f_force + 1
end
if not (abs(f_force_gs_rk - f_force_strobe_rk - 15e-12) lt 15e-12)
  echo "check failed: f_force forced rising edge count"
  let fail_f_force = fail_f_force + 1
end
if not (abs(f_force_gsb_rk - f_force_strobe_fk - 15e-12) lt 15e-12)
  echo "check failed: f_force forced falling edge count"
  let fail_f_force = fail_f_force + 1
end
meas tran f_force_gstrobe_max max v(gstrobe) from=34650.0p to=35000.0p
if not (f_force_gstrobe_max lt 0.1*vsup)
  echo "check failed: f_force gstrobe not quiet after force_open"
  let fail_f_force = fail_f_force + 1
end
meas tran f_force_gstrobe_b_max max v(gstrobe_b) from=34650.0p to=35000.0p
if not (f_force_gstrobe_b_max lt 0.1*vsup)
  echo "check failed: f_force gstrobe_b not quiet after force_open"
  let fail_f_force = fail_f_force + 1
end

meas tran idd_burst avg i(Vdd) from=1375.0p to=3375.0p
meas tran idd_idle avg i(Vdd) from=275.0p to=875.0p

* ============================================================================
* Results
* ============================================================================

let a_ph0_open_delay_ps = a_ph0_open_delay*1e12
print a_ph0_open_delay_ps
let a_ph0_burst_start_width_ps = a_ph0_burst_start_width*1e12
print a_ph0_burst_start_width_ps
let a_ph5_open_delay_ps = a_ph5_open_delay*1e12
print a_ph5_open_delay_ps
let a_ph5_burst_start_width_ps = a_ph5_burst_start_width*1e12
print a_ph5_burst_start_width_ps
let e_late_open_delay_ps = e_late_open_delay*1e12
print e_late_open_delay_ps
let e_late_burst_start_width_ps = e_late_burst_start_width*1e12
print e_late_burst_start_width_ps
let a_ph0_close_delay_ps = a_ph0_close_delay*1e12
print a_ph0_close_delay_ps
let a_ph5_close_delay_ps = a_ph5_close_delay*1e12
print a_ph5_close_delay_ps
let b_short_timeout_ps = b_short_timeout*1e12
print b_short_timeout_ps
let c_none_timeout_ps = c_none_timeout*1e12
print c_none_timeout_ps
let launch_shift_ps = launch_shift*1e12
print launch_shift_ps
let idd_burst_ua = -idd_burst*1e6
let idd_idle_ua = -idd_idle*1e6
print idd_burst_ua idd_idle_ua

* a run cut short fails every case
if kg_tend lt kg_tstop*(1 - 1e-6)
  let fail_a_ph0 = fail_a_ph0 + 1
  let fail_a_ph5 = fail_a_ph5 + 1
  let fail_b_short = fail_b_short + 1
  let fail_e_late = fail_e_late + 1
  let fail_d_high = fail_d_high + 1
  let fail_c_none = fail_c_none + 1
  let fail_f_force = fail_f_force + 1
end
let gate_cases_failed = 0
if fail_a_ph0 gt 0
  echo "* case a_ph0 fail"
  let gate_cases_failed = gate_cases_failed + 1
else
  echo "* case a_ph0 pass"
end
if fail_a_ph5 gt 0
  echo "* case a_ph5 fail"
  let gate_cases_failed = gate_cases_failed + 1
else
  echo "* case a_ph5 pass"
end
if fail_b_short gt 0
  echo "* case b_short fail"
  let gate_cases_failed = gate_cases_failed + 1
else
  echo "* case b_short pass"
end
if fail_e_late gt 0
  echo "* case e_late fail"
  let gate_cases_failed = gate_cases_failed + 1
else
  echo "* case e_late pass"
end
if fail_d_high gt 0
  echo "* case d_high fail"
  let gate_cases_failed = gate_cases_failed + 1
else
  echo "* case d_high pass"
end
if fail_c_none gt 0
  echo "* case c_none fail"
  let gate_cases_failed = gate_cases_failed + 1
else
  echo "* case c_none pass"
end
if fail_f_force gt 0
  echo "* case f_force fail"
  let gate_cases_failed = gate_cases_failed + 1
else
  echo "* case f_force pass"
end
print gate_cases_failed
.endc

.end
