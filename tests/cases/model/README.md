# Model parameter cases

The gate_*.txt files are hand-written inputs of the model's parameter reader, read by model/tests/test_link_model_params.cpp. Each holds only the keys that the gate band reads.

| File | Content | Expected |
|---|---|---|
| gate_only.txt | every gate key, the opening from -170 to 194 ps after beat 0 (enable 10 ps ahead of it and 40 ps of setup to the rise at 224 ps) | band of 360 ps on the 5 ps grid |
| gate_garbled.txt | gate_open_ps reads 8O | error naming gate_open_ps |
| gate_missing.txt | no gate_setup_ps | error naming gate_setup_ps |
| gate_setup_garbled.txt | gate_setup_ps reads 4O | error naming gate_setup_ps |
| gate_duplicate.txt | gate_check_ps twice | error naming gate_check_ps |
| gate_short_list.txt | 15 values of strobe_gated_ps | error naming strobe_gated_ps |
| gate_never.txt | gate_close_ps and release_high_ps read never | both read as never, band of 0 ps |
| gate_never_garbled.txt | gate_close_ps reads nevr | error naming gate_close_ps |
| gate_never_open.txt | gate_open_ps reads never, which only the close and release keys accept | error naming gate_open_ps |

The params_CORNER.txt files are the parameter files that kg_params wrote from transistor block runs at each corner. They are the input of the logic bench (slow) and of the model's figures in the notes. Their gate_close_ps was measured on the first gate from the eighth rise of clk_odd, and the key now runs from the eighth rise of gstrobe_b. Each file therefore carries its measured value plus its own delay_odd_ps at code 0, as its header lines say, until the next recorded blocks run.

The gate keys of the enable sweep (gate_enable_ps, gate_setup_ps and gate_pass_ps) were added to the params_CORNER.txt files from one gate band bench run at each corner's own temperature, as their header lines say.
