dqs_rx idle offset on a released strobe, one copy per mismatch seed
* ----------------------------------------------------------------------------
* dqs_rx_idle.sp   Released-strobe offset of dqs_rx copies
* ----------------------------------------------------------------------------

.include header.spice
.include params.spice
.include cells.spice

* ============================================================================
* Released legs
* ============================================================================
* DQS_T rests at 0 V through the pad's 40 ohm and DQS_C is swept through
* 40 ohm, as a released leg decays. The sweep starts below 0 V so that a copy
* that reads low at rest still gets a figure, which is then negative.

.csparam kg_vdd = {vdd}
Vdd_idle    vdd_idle    0 {vdd}
Vidle_c     idle_c_src  0 0
Ridle_c     idle_c_src  idle_c 40
Ridle_t     idle_t      0 40
Ridle_gate  idle_gate   0 1k

* ============================================================================
* Receivers
* ============================================================================
* Written by the calling script from the receiver's port names. Copy k drives
* idle_strobe_k and idle_strobe_b_k, and kg_receivers counts the copies. Gate inputs draw no DC
* current, so the outputs carry no load here.

.include instances.spice

* ============================================================================
* Sweep
* ============================================================================

.control
dc vidle_c -0.1 0.25 1m
let half = kg_vdd / 2
let k = 0
while k < kg_receivers
  let level_s = -1
  let level_sb = -1
  meas dc level_s when v(idle_strobe_$&k)=$&half fall=1
  meas dc level_sb when v(idle_strobe_b_$&k)=$&half rise=1
  if level_s < -0.5 or level_sb < -0.5
    echo "kg_idle_offset $&k missing"
  else
    echo "kg_idle_offset $&k $&level_s $&level_sb"
  end
  let k = k + 1
end
.endc
.end
