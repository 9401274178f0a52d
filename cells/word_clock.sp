* ----------------------------------------------------------------------------
* word_clock.sp   Word strobe from the count of odd decisions
* ----------------------------------------------------------------------------
.subckt word_clock done clr word_clk vdd vss

* Every odd decision gives exactly one done edge, and the count must follow
* the decisions themselves, so done alone clocks it.

* ----------------------------------------------------------------------------
* Done buffer and clear
* ----------------------------------------------------------------------------

Np1  done_b   done     vdd   vdd  pmos_slvt l=20n nfin=1  $ minimum load on the capture latch
Nn1  done_b   done     vss   vss  nmos_slvt l=20n nfin=1  $ minimum load on the capture latch
Np2  tick     done_b   vdd   vdd  pmos_slvt l=20n nfin=2  $ clocks twelve transmission gates
Nn2  tick     done_b   vss   vss  nmos_slvt l=20n nfin=2  $ clocks twelve transmission gates
Np3  tick_b   tick     vdd   vdd  pmos_slvt l=20n nfin=2  $ clocks twelve transmission gates
Nn3  tick_b   tick     vss   vss  nmos_slvt l=20n nfin=2  $ clocks twelve transmission gates

Np4  clr_b    clr      vdd   vdd  pmos_slvt l=20n nfin=1  $ clear is slow, minimum
Nn4  clr_b    clr      vss   vss  nmos_slvt l=20n nfin=1  $ clear is slow, minimum

* ----------------------------------------------------------------------------
* Decision counter
* ----------------------------------------------------------------------------
* Two-stage Johnson counter (a <= not b, b <= a) stepping on the rising tick,
* cleared to 00 by clr. State 01 is reached after 3, 7, 11 ... decisions.

* flop a, master (open while tick is low)
Nn10 a_m      tick_b   cnt_bn vss nmos_slvt l=20n nfin=1  $ minimum transmission gate
Np10 a_m      tick     cnt_bn vdd pmos_slvt l=20n nfin=1  $ minimum transmission gate
Np11 a_mb     a_m      vdd   vdd  pmos_slvt l=20n nfin=1  $ nand with clr_b, minimum
Np12 a_mb     clr_b    vdd   vdd  pmos_slvt l=20n nfin=1  $ nand with clr_b, minimum
Nn11 a_mb     a_m      a_mx  vss  nmos_slvt l=20n nfin=1  $ nand with clr_b, minimum
Nn12 a_mx     clr_b    vss   vss  nmos_slvt l=20n nfin=1  $ nand with clr_b, minimum
Np13 a_mf     a_mb     vdd   vdd  pmos_slvt l=20n nfin=1  $ keeper, minimum
Nn13 a_mf     a_mb     vss   vss  nmos_slvt l=20n nfin=1  $ keeper, minimum
Nn14 a_m      tick     a_mf  vss  nmos_slvt l=20n nfin=1  $ keeper gate, minimum
Np14 a_m      tick_b   a_mf  vdd  pmos_slvt l=20n nfin=1  $ keeper gate, minimum

* flop a, slave (open while tick is high)
Nn15 a_s      tick     a_mb  vss  nmos_slvt l=20n nfin=1  $ minimum transmission gate
Np15 a_s      tick_b   a_mb  vdd  pmos_slvt l=20n nfin=1  $ minimum transmission gate
Np16 a_sx     a_s      vdd   vdd  pmos_slvt l=20n nfin=2  $ nor with clr, series pair
Np17 cnt_a    clr      a_sx  vdd  pmos_slvt l=20n nfin=2  $ nor with clr, series pair
Nn16 cnt_a    a_s      vss   vss  nmos_slvt l=20n nfin=1  $ nor with clr, minimum
Nn17 cnt_a    clr      vss   vss  nmos_slvt l=20n nfin=1  $ nor with clr, minimum
Np18 cnt_an   cnt_a    vdd   vdd  pmos_slvt l=20n nfin=1  $ keeper, minimum
Nn18 cnt_an   cnt_a    vss   vss  nmos_slvt l=20n nfin=1  $ keeper, minimum
Nn19 a_s      tick_b   cnt_an vss nmos_slvt l=20n nfin=1  $ keeper gate, minimum
Np19 a_s      tick     cnt_an vdd pmos_slvt l=20n nfin=1  $ keeper gate, minimum

* flop b, master
Nn20 b_m      tick_b   cnt_a vss  nmos_slvt l=20n nfin=1  $ minimum transmission gate
Np20 b_m      tick     cnt_a vdd  pmos_slvt l=20n nfin=1  $ minimum transmission gate
Np21 b_mb     b_m      vdd   vdd  pmos_slvt l=20n nfin=1  $ nand with clr_b, minimum
Np22 b_mb     clr_b    vdd   vdd  pmos_slvt l=20n nfin=1  $ nand with clr_b, minimum
Nn21 b_mb     b_m      b_mx  vss  nmos_slvt l=20n nfin=1  $ nand with clr_b, minimum
Nn22 b_mx     clr_b    vss   vss  nmos_slvt l=20n nfin=1  $ nand with clr_b, minimum
Np23 b_mf     b_mb     vdd   vdd  pmos_slvt l=20n nfin=1  $ keeper, minimum
Nn23 b_mf     b_mb     vss   vss  nmos_slvt l=20n nfin=1  $ keeper, minimum
Nn24 b_m      tick     b_mf  vss  nmos_slvt l=20n nfin=1  $ keeper gate, minimum
Np24 b_m      tick_b   b_mf  vdd  pmos_slvt l=20n nfin=1  $ keeper gate, minimum

* flop b, slave
Nn25 b_s      tick     b_mb  vss  nmos_slvt l=20n nfin=1  $ minimum transmission gate
Np25 b_s      tick_b   b_mb  vdd  pmos_slvt l=20n nfin=1  $ minimum transmission gate
Np26 b_sx     b_s      vdd   vdd  pmos_slvt l=20n nfin=2  $ nor with clr, series pair
Np27 cnt_b    clr      b_sx  vdd  pmos_slvt l=20n nfin=2  $ nor with clr, series pair
Nn26 cnt_b    b_s      vss   vss  nmos_slvt l=20n nfin=1  $ nor with clr, minimum
Nn27 cnt_b    clr      vss   vss  nmos_slvt l=20n nfin=1  $ nor with clr, minimum
Np28 cnt_bn   cnt_b    vdd   vdd  pmos_slvt l=20n nfin=1  $ keeper and flop a input
Nn28 cnt_bn   cnt_b    vss   vss  nmos_slvt l=20n nfin=1  $ keeper and flop a input
Nn29 b_s      tick_b   cnt_bn vss nmos_slvt l=20n nfin=1  $ keeper gate, minimum
Np29 b_s      tick     cnt_bn vdd pmos_slvt l=20n nfin=1  $ keeper gate, minimum

* ----------------------------------------------------------------------------
* Word strobe flop
* ----------------------------------------------------------------------------
* Flop c registers the decode of state 01, so word_clk rises on the 4th and
* 8th decision after a clear and falls on the next. It has no clear, because
* a window that stops after 6 or 7 decisions leaves b high, and a strobe
* taken from b would rise at the next clear and write the old word. No tick
* comes while clr is high, so the clear never moves word_clk.

* decode, c_d = not (b and not a)
Np40 c_d      cnt_b    vdd   vdd  pmos_slvt l=20n nfin=1  $ minimum, not timed
Np41 c_d      cnt_an   vdd   vdd  pmos_slvt l=20n nfin=1  $ minimum, not timed
Nn40 c_d      cnt_b    c_dx  vss  nmos_slvt l=20n nfin=1  $ minimum, not timed
Nn41 c_dx     cnt_an   vss   vss  nmos_slvt l=20n nfin=1  $ minimum, not timed

* flop c, master
Nn42 c_m      tick_b   c_d   vss  nmos_slvt l=20n nfin=1  $ minimum transmission gate
Np42 c_m      tick     c_d   vdd  pmos_slvt l=20n nfin=1  $ minimum transmission gate
Np43 c_mb     c_m      vdd   vdd  pmos_slvt l=20n nfin=1  $ drives the slave, as b's nand does
Nn43 c_mb     c_m      vss   vss  nmos_slvt l=20n nfin=1  $ drives the slave, as b's nand does
Np44 c_mf     c_mb     vdd   vdd  pmos_slvt l=20n nfin=1  $ keeper, minimum
Nn44 c_mf     c_mb     vss   vss  nmos_slvt l=20n nfin=1  $ keeper, minimum
Nn45 c_m      tick     c_mf  vss  nmos_slvt l=20n nfin=1  $ keeper gate, minimum
Np45 c_m      tick_b   c_mf  vdd  pmos_slvt l=20n nfin=1  $ keeper gate, minimum

* flop c, slave
Nn46 c_s      tick     c_mb  vss  nmos_slvt l=20n nfin=2  $ on the word_clk path, 2 fins so its wire counts less
Np46 c_s      tick_b   c_mb  vdd  pmos_slvt l=20n nfin=2  $ on the word_clk path, 2 fins so its wire counts less
Np47 cnt_c    c_s      vdd   vdd  pmos_slvt l=20n nfin=1  $ rise ends the word strobe, not timed
Nn47 cnt_c    c_s      vss   vss  nmos_slvt l=20n nfin=2  $ cnt_c fall starts word_clk, 2 fins
Np48 cnt_cn   cnt_c    vdd   vdd  pmos_slvt l=20n nfin=1  $ keeper, minimum
Nn48 cnt_cn   cnt_c    vss   vss  nmos_slvt l=20n nfin=1  $ keeper, minimum
Nn49 c_s      tick_b   cnt_cn vss nmos_slvt l=20n nfin=1  $ keeper gate, minimum
Np49 c_s      tick     cnt_cn vdd pmos_slvt l=20n nfin=1  $ keeper gate, minimum

* ----------------------------------------------------------------------------
* Output delay and driver
* ----------------------------------------------------------------------------
* The chain sets done to word_clk near the middle of the window in which the
* word is stable. Its three stacked stages take their delay from the gate
* load of the next stage rather than from their wire, so a doubled wire
* moves word_clk by about 26 ps at slow. The chain is tuned on the capture
* testbench together with deser4's slot opening, which bounds the window.

Np30 out1     cnt_c    vdd   vdd  pmos_slvt l=20n nfin=1  $ minimum load on cnt_c, drives 6 fins
Nn30 out1     cnt_c    vss   vss  nmos_slvt l=20n nfin=1  $ minimum load on cnt_c, drives 6 fins

Np31 out2_p   out1     vdd   vdd  pmos_slvt l=20n nfin=3  $ series pair, loaded by the next pair
Np32 out2     out1     out2_p vdd pmos_slvt l=20n nfin=3  $ series pair, loaded by the next pair
Nn31 out2     out1     out2_n vss nmos_slvt l=20n nfin=3  $ series pair, loaded by the next pair
Nn32 out2_n   out1     vss   vss  nmos_slvt l=20n nfin=3  $ series pair, loaded by the next pair
Np33 out3_p   out2     vdd   vdd  pmos_slvt l=20n nfin=3  $ series pair, loaded by the next pair
Np34 out3     out2     out3_p vdd pmos_slvt l=20n nfin=3  $ series pair, loaded by the next pair
Nn33 out3     out2     out3_n vss nmos_slvt l=20n nfin=3  $ series pair, loaded by the next pair
Nn34 out3_n   out2     vss   vss  nmos_slvt l=20n nfin=3  $ series pair, loaded by the next pair
Np35 out4_p   out3     vdd   vdd  pmos_slvt l=20n nfin=3  $ series pair, loaded by the next inverter
Np36 out4     out3     out4_p vdd pmos_slvt l=20n nfin=3  $ series pair, loaded by the next inverter
Nn35 out4     out3     out4_n vss nmos_slvt l=20n nfin=3  $ series pair, loaded by the next inverter
Nn36 out4_n   out3     vss   vss  nmos_slvt l=20n nfin=3  $ series pair, loaded by the next inverter

Np37 out5     out4     vdd   vdd  pmos_slvt l=20n nfin=2  $ taper into the driver
Nn37 out5     out4     vss   vss  nmos_slvt l=20n nfin=2  $ taper into the driver
Np38 out6     out5     vdd   vdd  pmos_slvt l=20n nfin=5  $ taper into the driver
Nn38 out6     out5     vss   vss  nmos_slvt l=20n nfin=5  $ taper into the driver
Np39 word_clk out6     vdd   vdd  pmos_slvt l=20n nfin=16 $ FIFO clock of a DQ, about 4 fF with its wire, doubled at 2x
Nn39 word_clk out6     vss   vss  nmos_slvt l=20n nfin=16 $ FIFO clock of a DQ, about 4 fF with its wire, doubled at 2x

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw1  done_b   vss {0.15f*cscale*wire_scale}
Cw2  tick     vss {0.15f*cscale*wire_scale}
Cw3  tick_b   vss {0.15f*cscale*wire_scale}
Cw4  clr_b    vss {0.15f*cscale*wire_scale}
Cw10 a_m      vss {0.15f*cscale*wire_scale}
Cw11 a_mb     vss {0.15f*cscale*wire_scale}
Cw12 a_mx     vss {0.15f*cscale*wire_scale}
Cw13 a_mf     vss {0.15f*cscale*wire_scale}
Cw14 a_s      vss {0.15f*cscale*wire_scale}
Cw15 a_sx     vss {0.15f*cscale*wire_scale}
Cw16 cnt_a    vss {0.15f*cscale*wire_scale}
Cw17 cnt_an   vss {0.15f*cscale*wire_scale}
Cw20 b_m      vss {0.15f*cscale*wire_scale}
Cw21 b_mb     vss {0.15f*cscale*wire_scale}
Cw22 b_mx     vss {0.15f*cscale*wire_scale}
Cw23 b_mf     vss {0.15f*cscale*wire_scale}
Cw24 b_s      vss {0.15f*cscale*wire_scale}
Cw25 b_sx     vss {0.15f*cscale*wire_scale}
Cw26 cnt_b    vss {0.15f*cscale*wire_scale}
Cw27 cnt_bn   vss {0.15f*cscale*wire_scale}
Cw28 c_d      vss {0.15f*cscale*wire_scale}
Cw29 c_dx     vss {0.15f*cscale*wire_scale}
Cw43 c_m      vss {0.15f*cscale*wire_scale}
Cw44 c_mb     vss {0.15f*cscale*wire_scale}
Cw45 c_mf     vss {0.15f*cscale*wire_scale}
Cw46 c_s      vss {0.15f*cscale*wire_scale}
Cw47 cnt_c    vss {0.15f*cscale*wire_scale}
Cw48 cnt_cn   vss {0.15f*cscale*wire_scale}
Cw30 out1     vss {0.15f*cscale*wire_scale}
Cw31 out2     vss {0.15f*cscale*wire_scale}
Cw32 out2_p   vss {0.15f*cscale*wire_scale}
Cw33 out2_n   vss {0.15f*cscale*wire_scale}
Cw34 out3     vss {0.15f*cscale*wire_scale}
Cw35 out3_p   vss {0.15f*cscale*wire_scale}
Cw36 out3_n   vss {0.15f*cscale*wire_scale}
Cw37 out4     vss {0.15f*cscale*wire_scale}
Cw38 out4_p   vss {0.15f*cscale*wire_scale}
Cw39 out4_n   vss {0.15f*cscale*wire_scale}
Cw40 out5     vss {0.15f*cscale*wire_scale}
Cw41 out6     vss {0.15f*cscale*wire_scale}
Cw42 word_clk vss {0.15f*cscale*wire_scale}

.ends word_clock
