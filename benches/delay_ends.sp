strobe_delay end codes, range check of both phases
* ----------------------------------------------------------------------------
* delay_ends.sp   Delay of codes 0, 126 and 127 of both phases
* ----------------------------------------------------------------------------
.include header.spice
.param wire_scale=1
.include ../cells/strobe_delay.sp
.include stand_in/sampler_clk_load.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The block has its own supply so that its current is measured alone.
Vblock    vdd     0  {vdd}
Vload     vload   0  {vdd}
Vss       vss     0  0

* ----------------------------------------------------------------------------
* Strobes
* ----------------------------------------------------------------------------
* 4 GHz with 25 ps edges through 50 ohm. Rising 50 % points of in fall
* 62.5 ps after each 1 ns code slot starts, those of in_b 125 ps later.
Vin       in_src   0  PULSE(0 {vdd} 50p  25p 25p 100p 250p)
Vin_b     in_b_src 0  PULSE(0 {vdd} 175p 25p 25p 100p 250p)
Rin       in_src   in    50
Rin_b     in_b_src in_b  50

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* Code 0, then 126, then 127, one per 1 ns slot. The odd phase's codes
* change 125 ps after the even ones, in step with its strobe.
Ve0 e0_src 0 PULSE(0 {vdd} 2n     20p 20p 10n 20n)
Ve1 e1_src 0 PULSE(0 {vdd} 1n     20p 20p 10n 20n)
Ve2 e2_src 0 PULSE(0 {vdd} 1n     20p 20p 10n 20n)
Ve3 e3_src 0 PULSE(0 {vdd} 1n     20p 20p 10n 20n)
Ve4 e4_src 0 PULSE(0 {vdd} 1n     20p 20p 10n 20n)
Ve5 e5_src 0 PULSE(0 {vdd} 1n     20p 20p 10n 20n)
Ve6 e6_src 0 PULSE(0 {vdd} 1n     20p 20p 10n 20n)
Vo0 o0_src 0 PULSE(0 {vdd} 2.125n 20p 20p 10n 20n)
Vo1 o1_src 0 PULSE(0 {vdd} 1.125n 20p 20p 10n 20n)
Vo2 o2_src 0 PULSE(0 {vdd} 1.125n 20p 20p 10n 20n)
Vo3 o3_src 0 PULSE(0 {vdd} 1.125n 20p 20p 10n 20n)
Vo4 o4_src 0 PULSE(0 {vdd} 1.125n 20p 20p 10n 20n)
Vo5 o5_src 0 PULSE(0 {vdd} 1.125n 20p 20p 10n 20n)
Vo6 o6_src 0 PULSE(0 {vdd} 1.125n 20p 20p 10n 20n)
Re0 e0_src e0 1k
Re1 e1_src e1 1k
Re2 e2_src e2 1k
Re3 e3_src e3 1k
Re4 e4_src e4 1k
Re5 e5_src e5 1k
Re6 e6_src e6 1k
Ro0 o0_src o0 1k
Ro1 o1_src o1 1k
Ro2 o2_src o2 1k
Ro3 o3_src o3 1k
Ro4 o4_src o4 1k
Ro5 o5_src o5 1k
Ro6 o6_src o6 1k

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
Xdut in in_b e0 e1 e2 e3 e4 e5 e6 o0 o1 o2 o3 o4 o5 o6 clk_even clk_odd vdd vss
+ strobe_delay

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* 16 sampler clock pins and the byte-wide spine on each phase
Cspine_e  clk_even vss {12f*cscale*wire_scale}
Cspine_o  clk_odd  vss {12f*cscale*wire_scale}
Xle0  clk_even vload vss sampler_clk_load
Xle1  clk_even vload vss sampler_clk_load
Xle2  clk_even vload vss sampler_clk_load
Xle3  clk_even vload vss sampler_clk_load
Xle4  clk_even vload vss sampler_clk_load
Xle5  clk_even vload vss sampler_clk_load
Xle6  clk_even vload vss sampler_clk_load
Xle7  clk_even vload vss sampler_clk_load
Xle8  clk_even vload vss sampler_clk_load
Xle9  clk_even vload vss sampler_clk_load
Xle10 clk_even vload vss sampler_clk_load
Xle11 clk_even vload vss sampler_clk_load
Xle12 clk_even vload vss sampler_clk_load
Xle13 clk_even vload vss sampler_clk_load
Xle14 clk_even vload vss sampler_clk_load
Xle15 clk_even vload vss sampler_clk_load
Xlo0  clk_odd  vload vss sampler_clk_load
Xlo1  clk_odd  vload vss sampler_clk_load
Xlo2  clk_odd  vload vss sampler_clk_load
Xlo3  clk_odd  vload vss sampler_clk_load
Xlo4  clk_odd  vload vss sampler_clk_load
Xlo5  clk_odd  vload vss sampler_clk_load
Xlo6  clk_odd  vload vss sampler_clk_load
Xlo7  clk_odd  vload vss sampler_clk_load
Xlo8  clk_odd  vload vss sampler_clk_load
Xlo9  clk_odd  vload vss sampler_clk_load
Xlo10 clk_odd  vload vss sampler_clk_load
Xlo11 clk_odd  vload vss sampler_clk_load
Xlo12 clk_odd  vload vss sampler_clk_load
Xlo13 clk_odd  vload vss sampler_clk_load
Xlo14 clk_odd  vload vss sampler_clk_load
Xlo15 clk_odd  vload vss sampler_clk_load

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.control
set num_threads=1
let ncodes = 3
compose codes values 0 126 127
* first guess of each slot's delay, between 175 and 425 ps for code 126
compose guesses values 0 300p 300p
let tslot  = 1n
let tcycle = 250p
tran 1p 3.3n 0 2p
let kg_tstop = 3.3n
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend

* 50 % level from the block supply
meas tran vmid avg v(vdd) from=1n to=2n
let half = vmid/2

* Each code slot skips its first strobe edge, while the code settles, and
* averages the next two. The output edge is searched from half a cycle
* before a guess of the slot's delay, because the codes jump.
let failures  = 0
echo "# code even_ps odd_ps" > delay_ends.txt
let code = 0
while code < ncodes
  let even_prev = guesses[code]
  let odd_prev  = guesses[code]
  let even_sum = 0
  let odd_sum  = 0
  let edge = 1
  while edge < 3
    let start_even = code*tslot + edge*tcycle
    let start_odd  = start_even + tcycle/2
    let tin_even   = -1
    let tin_odd    = -1
    let tout_even  = -1
    let tout_odd   = -1
    meas tran tin_even WHEN v(in)=$&half RISE=1 TD=$&start_even
    meas tran tin_odd  WHEN v(in_b)=$&half RISE=1 TD=$&start_odd
    let search_even = tin_even + even_prev - tcycle/2
    let search_odd  = tin_odd  + odd_prev  - tcycle/2
    if search_even < tin_even
      let search_even = tin_even
    end
    if search_odd < tin_odd
      let search_odd = tin_odd
    end
    meas tran tout_even WHEN v(clk_even)=$&half RISE=1 TD=$&search_even
    meas tran tout_odd  WHEN v(clk_odd)=$&half RISE=1 TD=$&search_odd
    if tin_even < 0 or tin_odd < 0 or tout_even < 0 or tout_odd < 0
      let failures = failures + 1
    end
    let even_sum = even_sum + tout_even - tin_even
    let odd_sum  = odd_sum + tout_odd - tin_odd
    let edge = edge + 1
  end
  let even_prev = even_sum/2
  let odd_prev  = odd_sum/2
  let even_ps = even_prev*1e12
  let odd_ps  = odd_prev*1e12
  let code_value = codes[code]
  echo "$&code_value $&even_ps $&odd_ps" >> delay_ends.txt
  let code = code + 1
end
print failures

* supply current of the block over the whole sweep
meas tran iblock_avg avg i(vblock) from=1n to=3n
let iblock_ma = -iblock_avg*1e3
print iblock_ma
.endc
.end
