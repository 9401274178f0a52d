strobe_delay steps across the coarse seams, both codes of a pair in one run
* ----------------------------------------------------------------------------
* delay_seams.sp   Steps of strobe_delay into the even coarse cells
* ----------------------------------------------------------------------------

.include header.spice
.param wire_scale=1
.include ../cells/dqs_gate.sp
.include ../cells/strobe_delay.sp
.include stand_in/phase_load.sp
.include stand_in/byte_phase_load.sp

* slot plan, read by the measures below
.param slot_start = 300p
.param slot_len   = 1500p
.param slots      = 6

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd       vdd     0  PWL(0 0 100p {vdd})
Vload     vload   0  PWL(0 0 100p {vdd})
Vss       vss     0  0

* ----------------------------------------------------------------------------
* Strobe pair at 4 GHz
* ----------------------------------------------------------------------------
* Each leg of the receiver output is rebuilt from a pre-driver and a copy of
* the output inverter of dqs_rx, from a 20 ps source edge through 50 ohm.

.subckt strobe_driver a y vdd vss
Np1  m  a vdd vdd pmos_slvt l=20n nfin=4   $ pre-driver, a third of the output stage
Nn1  m  a vss vss nmos_slvt l=20n nfin=6   $ pre-driver, a third of the output stage
Np2  y  m vdd vdd pmos_slvt l=20n nfin=9   $ as the output stage of dqs_rx
Nn2  y  m vss vss nmos_slvt l=20n nfin=15  $ as the output stage of dqs_rx
Cm   m  vss {0.15f*cscale*wire_scale}
Cy   y  vss {0.15f*cscale*wire_scale}
.ends strobe_driver

Vstrobe_b  strobe_b_src 0  PULSE({vdd} 0 150p 20p 20p 105p 250p)
Vstrobe    strobe_src   0  PULSE({vdd} 0 275p 20p 20p 105p 250p)
Rstrobe_b  strobe_b_src strobe_b_in 50
Rstrobe    strobe_src   strobe_in   50
Xdrv_b     strobe_b_in  strobe_b    vdd vss strobe_driver
Xdrv       strobe_in    strobe      vdd vss strobe_driver

* ----------------------------------------------------------------------------
* Gate output stage
* ----------------------------------------------------------------------------
* The strobe gates and count taps of dqs_gate, with its own sizes. Each
* enable opens for four strobe periods a slot and switches only while its
* strobe input holds the gate output low, as gate_closed and odd_closed do.

Vclosed    closed_src   0  PULSE({vdd} 0 320p 20p 20p 980p {slot_len})
Vclosed_b  closed_b_src 0  PULSE({vdd} 0 445p 20p 20p 980p {slot_len})
Rclosed    closed_src   gate_closed 200
Rclosed_b  closed_b_src odd_closed  200

Xgs   strobe_b gate_closed gstrobe   vdd vss dqs_gate_nor2 wn=2 wp=4
Xgsb  strobe   odd_closed  gstrobe_b vdd vss dqs_gate_nor2 wn=2 wp=4
Xtpe  gstrobe   tap_even   vdd vss dqs_gate_inv
Xtpo  gstrobe_b count_cb   vdd vss dqs_gate_inv
Xtpc  count_cb  count_cp   vdd vss dqs_gate_inv wn=2 wp=2

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* Slots 0 to 2 run codes k = 32, 64 and 112 and slots 3 to 5 the codes k - 1
* below them. Bits 0 to 3 are clear at k and set at k - 1, so one source
* drives them. The even codes change 110 ps before a slot starts and the odd
* codes as it starts, each after its leg's last output fall of the slot
* before.

* The codes reach the block through 100 ohm, a stiff register output. A
* softer source can only shorten a fine step, because it lets a switch gate
* on a code pin follow the exit node, so it could hide a backward seam.

.func even_at(n) {slot_start+n*slot_len-110p}
.func odd_at(n)  {slot_start+n*slot_len}

Ve_low  e_low_src 0  PWL(0 0 {even_at(3)} 0 {even_at(3)+20p} {vdd})
Ve4     e4_src    0  PWL(0 0 {even_at(2)} 0 {even_at(2)+20p} {vdd} {even_at(5)} {vdd} {even_at(5)+20p} 0)
Ve5     e5_src    0  PWL(0 {vdd} {even_at(1)} {vdd} {even_at(1)+20p} 0 {even_at(2)} 0 {even_at(2)+20p} {vdd}
+                        {even_at(3)} {vdd} {even_at(3)+20p} 0 {even_at(4)} 0 {even_at(4)+20p} {vdd})
Ve6     e6_src    0  PWL(0 0 {even_at(1)} 0 {even_at(1)+20p} {vdd} {even_at(3)} {vdd} {even_at(3)+20p} 0
+                        {even_at(5)} 0 {even_at(5)+20p} {vdd})
Vo_low  o_low_src 0  PWL(0 0 {odd_at(3)} 0 {odd_at(3)+20p} {vdd})
Vo4     o4_src    0  PWL(0 0 {odd_at(2)} 0 {odd_at(2)+20p} {vdd} {odd_at(5)} {vdd} {odd_at(5)+20p} 0)
Vo5     o5_src    0  PWL(0 {vdd} {odd_at(1)} {vdd} {odd_at(1)+20p} 0 {odd_at(2)} 0 {odd_at(2)+20p} {vdd}
+                        {odd_at(3)} {vdd} {odd_at(3)+20p} 0 {odd_at(4)} 0 {odd_at(4)+20p} {vdd})
Vo6     o6_src    0  PWL(0 0 {odd_at(1)} 0 {odd_at(1)+20p} {vdd} {odd_at(3)} {vdd} {odd_at(3)+20p} 0
+                        {odd_at(5)} 0 {odd_at(5)+20p} {vdd})

Re0  e_low_src e0 100
Re1  e_low_src e1 100
Re2  e_low_src e2 100
Re3  e_low_src e3 100
Re4  e4_src    e4 100
Re5  e5_src    e5 100
Re6  e6_src    e6 100
Ro0  o_low_src o0 100
Ro1  o_low_src o1 100
Ro2  o_low_src o2 100
Ro3  o_low_src o3 100
Ro4  o4_src    o4 100
Ro5  o5_src    o5 100
Ro6  o6_src    o6 100

* ----------------------------------------------------------------------------
* Block with the whole byte on each phase
* ----------------------------------------------------------------------------

Xdut  gstrobe gstrobe_b e0 e1 e2 e3 e4 e5 e6 o0 o1 o2 o3 o4 o5 o6
+     clk_even clk_odd vdd vss strobe_delay

Xl_even  clk_even vload vss byte_phase_load
Xl_odd   clk_odd  vload vss byte_phase_load

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
* The step ceiling is 0.5 ps. At fast, halving it moves each seam step by
* about 0.01 ps and doubling it by about 0.05 ps.

.tran 0.5p {slot_start+(slots-1)*slot_len+1400p} uic
.csparam kg_tstop = {slot_start+(slots-1)*slot_len+1400p}
.csparam slot_first = {slot_start}
.csparam slot_length = {slot_len}
.option method=trap minbreak=1e-13 klu
.save v(gstrobe) v(gstrobe_b) v(clk_even) v(clk_odd) v(vdd)
+     v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6)

.control
run
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend

* Each leg's delay in a slot is the mean of its rises 2 to 4. Output rises
* are counted from the slot's first input rise, because a long code at slow
* still holds one rise in the line when the next one enters. A failed meas
* keeps its old value, so every one starts at -1.
let half = vdd[length(vdd)-1]/2
let failures = 0
compose seam values 32 64 112
let delay_even = 0*vector(2*length(seam))
let delay_odd = 0*vector(2*length(seam))

let slot = 0
while slot < 2*length(seam)
  if slot < length(seam)
    let code = seam[slot]
  else
    let code = seam[slot - length(seam)] - 1
  end
  let begin = slot_first + slot*slot_length
  let leg = 0
  while leg < 2
    if leg eq 0
      set input = gstrobe
      set output = clk_even
      set pin = e
      let first = begin + 120p
    else
      set input = gstrobe_b
      set output = clk_odd
      set pin = o
      let first = begin + 245p
    end
    let ok = 1
    let tin1 = -1
    meas tran tin1 WHEN v($input)=$&half RISE=1 TD=$&begin
    if tin1 < first - 40p or tin1 > first + 40p
      let ok = 0
    end

    * code pins at the first rise
    let read = 0
    let weight = 1
    let bit = 0
    while bit < 7
      let level = -1
      meas tran level FIND v($pin$&bit) AT=$&tin1
      let read = read + weight*(level gt half)
      let weight = 2*weight
      let bit = bit + 1
    end
    if read ne code
      let ok = 0
    end

    * rises 2 to 4, each within 5 ps of rise 2
    let sum = 0
    let edge = 2
    while edge < 5
      let tin = -1
      let tout = -1
      meas tran tin  WHEN v($input)=$&half  RISE=$&edge TD=$&begin
      meas tran tout WHEN v($output)=$&half RISE=$&edge TD=$&tin1
      let delay = tout - tin
      if tin < 0 or tout < 0 or delay < 5p or delay > 600p
        let ok = 0
      end
      if edge eq 2
        let delay2 = delay
      end
      if abs(delay - delay2) > 5p
        let ok = 0
      end
      let sum = sum + delay
      let edge = edge + 1
    end

    let mean_ps = sum/3*1e12
    if ok eq 0
      let failures = failures + 1
      echo "delay_seams: slot $&slot, leg $&leg, code $&code not measured"
      let mean_ps = 0
    end
    if leg eq 0
      let delay_even[slot] = mean_ps
    else
      let delay_odd[slot] = mean_ps
    end
    let leg = leg + 1
  end
  let slot = slot + 1
end

* Every step counts as backward until it is measured above zero, so a run
* that stops short cannot read clean. A flat step counts as backward, as in
* the delay table.
let seam_backward_steps = 2*length(seam)
let seam_step_min_ps = -1e3
let measured = 0
let pair = 0
while pair < length(seam)
  let code = seam[pair]
  let below = pair + length(seam)
  let step_even = delay_even[pair] - delay_even[below]
  let step_odd = delay_odd[pair] - delay_odd[below]
  echo "seam_step $&code $&step_even $&step_odd"
  if delay_even[pair] > 0 and delay_even[below] > 0
    let measured = measured + 1
    if step_even > 0
      let seam_backward_steps = seam_backward_steps - 1
    end
    if measured eq 1 or step_even < seam_step_min_ps
      let seam_step_min_ps = step_even
    end
  end
  if delay_odd[pair] > 0 and delay_odd[below] > 0
    let measured = measured + 1
    if step_odd > 0
      let seam_backward_steps = seam_backward_steps - 1
    end
    if measured eq 1 or step_odd < seam_step_min_ps
      let seam_step_min_ps = step_odd
    end
  end
  let pair = pair + 1
end
if measured < 2*length(seam)
  let seam_step_min_ps = -1e3
end
print failures measured
print seam_backward_steps seam_step_min_ps
if failures > 0 or measured < 2*length(seam)
  echo "delay_seams error: $&failures slots without every crossing, code or burst edge"
end
rusage totiter tranpoints trantime
.endc
.end
