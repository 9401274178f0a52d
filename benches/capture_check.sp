* ----------------------------------------------------------------------------
* capture_check.sp   Word and slot checks of a capture run
* ----------------------------------------------------------------------------
* Control lines only, included inside a .control loop after a transient.
* The caller sets these vectors first:
*   vh          decision threshold (vdd/2)
*   expect      expected word bits, 8 per word, bit j of a word is beat j
*   bstart      time of each burst opening (its clear)
*   bedge       first strobe edge of each burst
*   tstop_req   stop time the run must reach
*   slot_even   sum of the even slot enables
*   slot_odd    sum of the odd slot enables
* and the nets w0..w7, wclk, clk_even, clk_odd must exist. A missing input
* keeps a 1-point sentinel and is counted as 1000 errors. Times are taken
* at the first sample past vh, so they are good to the 1 ps time step.

let cc_err = 0
let cc_n = length(time)
let cc_tend = time[cc_n-1]
let cc_tc = time[1,cc_n-1]
let cc_nburst = length(bstart)
if cc_tend lt tstop_req
  echo "capture_check: run stopped short of the required stop time"
  let cc_err = cc_err + 1000
end

* ----------------------------------------------------------------------------
* Word clock rises
* ----------------------------------------------------------------------------

let cc_dig = vector(1) - 5
let cc_dig = v(wclk) gt vh
if length(cc_dig) lt 3
  echo "capture_check: missing input wclk"
  let cc_err = cc_err + 1000
  let cc_dig = 0 * time
end
let cc_up = cc_dig[1,cc_n-1] gt cc_dig[0,cc_n-2]

* rises before the first listed burst belong to earlier windows and are skipped
let cc_rise = vector(2 * cc_nburst + 4)
let cc_nr = 0
let cc_prev = bedge[0]
while cc_nr lt length(cc_rise)
  let cc_mask = cc_up * (cc_tc gt cc_prev)
  let cc_t = vecmin(cc_mask * cc_tc + (1 - cc_mask) * 1)
  if cc_t ge 1
    break
  end
  let cc_rise[cc_nr] = cc_t
  let cc_nr = cc_nr + 1
  let cc_prev = cc_t
end
if cc_nr ne 2 * cc_nburst
  echo "capture_check: $&cc_nr word_clk rises, expected two a burst"
  let cc_err = cc_err + abs(cc_nr - 2 * cc_nburst)
end

* ----------------------------------------------------------------------------
* Word value, setup and hold at each rise
* ----------------------------------------------------------------------------

let cc_setup = 1
let cc_hold = 1
let cc_held = 1
let cc_k = 0
while cc_k lt cc_nr
  let cc_t = cc_rise[cc_k]
  let cc_burst = floor(cc_k / 2)
  if cc_burst ge cc_nburst
    break
  end
  let cc_in = (cc_t gt bstart[cc_burst])
  if cc_burst lt cc_nburst - 1
    let cc_in = cc_in * (cc_t lt bstart[cc_burst + 1])
  end
  if cc_in eq 0
    echo "capture_check: word_clk rise $&cc_k lies outside its burst"
    let cc_err = cc_err + 1
  end

  let cc_first = 1
  let cc_last = 0
  foreach bit 0 1 2 3 4 5 6 7
    let cc_b = vector(1) - 5
    let cc_b = v(w$bit) gt vh
    if length(cc_b) lt 3
      echo "capture_check: missing input w$bit"
      let cc_err = cc_err + 1000
      let cc_b = 0 * time
    end
    let cc_ch = abs(cc_b[1,cc_n-1] - cc_b[0,cc_n-2])
    let cc_mask = cc_ch * (cc_tc le cc_t)
    let cc_last = 0.5 * (cc_last + vecmax(cc_mask * cc_tc) + abs(cc_last - (vecmax(cc_mask * cc_tc))))
    let cc_mask = cc_ch * (cc_tc gt cc_t)
    let cc_first = 0.5 * (cc_first + vecmin(cc_mask * cc_tc + (1 - cc_mask) * 1) - abs(cc_first - (vecmin(cc_mask * cc_tc + (1 - cc_mask) * 1))))
    let cc_mask = (cc_tc le cc_t) * (cc_tc gt cc_t - 2p)
    let cc_val = vecmax(cc_mask * cc_b[1,cc_n-1])
    if cc_val ne expect[8 * cc_k + $bit]
      echo "capture_check: word $&cc_k bit $bit reads $&cc_val"
      let cc_err = cc_err + 1
    end
  end

  if cc_first ge 1
    let cc_first = cc_tend
  end
  let cc_setup = 0.5 * (cc_setup + cc_t - cc_last - abs(cc_setup - (cc_t - cc_last)))
  let cc_hold = 0.5 * (cc_hold + cc_first - cc_t - abs(cc_hold - (cc_first - cc_t)))

  * the second word of a burst is held into the gap, through the next clear
  if cc_k - 2 * floor(cc_k / 2) eq 1
    let cc_held = 0.5 * (cc_held + cc_first - cc_t - abs(cc_held - (cc_first - cc_t)))
    if cc_first - cc_t lt 800p
      echo "capture_check: word $&cc_k held for less than 800 ps"
      let cc_err = cc_err + 1
    end
    let cc_until = cc_tend
    if cc_burst lt cc_nburst - 1
      let cc_until = bedge[cc_burst + 1]
      if cc_first lt cc_until
        echo "capture_check: word $&cc_k changed before the next burst"
        let cc_err = cc_err + 1
      end
    end
    let cc_mask = (time gt cc_t + 20p) * (time lt cc_until)
    let cc_low = vecmin(cc_mask * v(wclk) + (1 - cc_mask) * 10)
    if cc_low lt 1.6 * vh
      echo "capture_check: word_clk dips to $&cc_low V in the gap"
      let cc_err = cc_err + 1
    end
  end
  let cc_k = cc_k + 1
end
if cc_setup lt 20p
  let cc_err = cc_err + 1
end
if cc_hold lt 20p
  let cc_err = cc_err + 1
end

* ----------------------------------------------------------------------------
* Slot enables
* ----------------------------------------------------------------------------
* After each falling clock edge every slot must be shut by 40 ps and stay
* shut until the next rise, never two slots open at once, and each burst
* must open eight slots a phase.

foreach phase even odd
  let cc_s = vector(1) - 5
  let cc_s = slot_$phase
  let cc_c = vector(1) - 5
  let cc_c = v(clk_$phase) gt vh
  if length(cc_s) lt 3
    echo "capture_check: missing input slot_$phase"
    let cc_err = cc_err + 1000
    let cc_s = 0 * time
  end
  if length(cc_c) lt 3
    echo "capture_check: missing input clk_$phase"
    let cc_err = cc_err + 1000
    let cc_c = 0 * time
  end
  let cc_open = (cc_s gt vh)
  let cc_opens = cc_open[1,cc_n-1] gt cc_open[0,cc_n-2]
  let cc_count = mean(cc_opens) * (cc_n - 1)
  if abs(cc_count - 8 * cc_nburst) gt 0.5
    echo "capture_check: $phase slots opened $&cc_count times"
    let cc_err = cc_err + 1
  end
  if vecmax(cc_s) gt 3 * vh
    echo "capture_check: two $phase slots open at once"
    let cc_err = cc_err + 1
  end
  let cc_fall = cc_c[0,cc_n-2] gt cc_c[1,cc_n-1]
  let cc_rise_c = cc_c[1,cc_n-1] gt cc_c[0,cc_n-2]
  let cc_prev = 0
  let cc_loops = 0
  while cc_loops lt 100
    let cc_mask = cc_fall * (cc_tc gt cc_prev)
    let cc_t = vecmin(cc_mask * cc_tc + (1 - cc_mask) * 1)
    if cc_t ge 1
      break
    end
    let cc_mask = cc_rise_c * (cc_tc gt cc_t)
    let cc_next = vecmin(cc_mask * cc_tc + (1 - cc_mask) * cc_tend)
    let cc_mask = (cc_tc gt cc_t + 40p) * (cc_tc lt cc_next)
    if vecmax(cc_mask * cc_s[1,cc_n-1]) gt vh
      echo "capture_check: $phase slot open after the fall at $&cc_t"
      let cc_err = cc_err + 1
    end
    let cc_prev = cc_t
    let cc_loops = cc_loops + 1
  end
end

let capture_errors = cc_err
let word_setup_ps = cc_setup * 1e12
let word_hold_ps = cc_hold * 1e12
let word_held_ps = cc_held * 1e12
