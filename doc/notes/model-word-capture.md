# Word capture in the model

## 1 Failure

The first synthetic parameter set gave word_clk 60 ps after the odd clock, with a 45 ps decision and 20 ps of word setup. In the model every first word of a gapped burst of ones read 8'h7f, so odd3 (beat 7) was missing. The second word read 8'hff only because the slot still held the first word's value.

## 2 Cause

The word is taken as the slots stand word_setup_ps before word_clk. The fourth odd decision is written sampler_decision_ps after its clock, so it misses its own word whenever word_clk_ps < sampler_decision_ps + word_setup_ps. In the slice word_clock fires from that decision, so a measured set should never show it, but a hand-made set can.

## 3 Fix

The synthetic set now puts word_clk 90 ps after the odd clock at tt (scaled by 1.25 at slow and 0.85 at fast), which puts the last decision 45 ps ahead of word_clk at tt, 25 ps more than the setup. The model keeps the rule as it is, so a measured file that breaks it shows wrong words in the logic bench rather than hiding them. The unit test of gapped words (model/tests/test_link_model_gate.cpp) checks both words of a burst against its bits.
