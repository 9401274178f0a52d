* ----------------------------------------------------------------------------
* dram_driver.sp   LVSTL output of the DRAM (bench model, not the IP)
* ----------------------------------------------------------------------------
* lvstl_driver pin ctl_pu ctl_pd
*   Pull-up of 40 ohm from vddq with conductance v(ctl_pu)/40 and pull-down
*   of 40 ohm to ground with conductance v(ctl_pd)/40; each control is read
*   as a share from 0 to 1 (clamped). The stimulus ramps the controls in
*   30 ps. Driving, one control is 1 and the other 0; in an edge the two
*   cross at 0.5, so the output stays 40 ohm throughout. Both at 0 is the
*   released state: the pin then floats on its pad and the line settles at
*   the receiver's 40 ohm termination to ground.
*   The DRAM's pad and ESD are 200 fF, fixed (the DRAM is not the IP, so no
*   cscale).
* The deck defines .param vddq (the corner header does).
* ----------------------------------------------------------------------------
.subckt lvstl_driver pin ctl_pu ctl_pd
.param rdrv=40 cpad=200f
BPU 0 pin i=({vddq}-v(pin))*min(max(v(ctl_pu),0),1)/{rdrv}
BPD pin 0 i=v(pin)*min(max(v(ctl_pd),0),1)/{rdrv}
CPAD pin 0 {cpad}
.ends
