* ----------------------------------------------------------------------------
* dram_driver.sp   LVSTL output of the DRAM (bench model)
* ----------------------------------------------------------------------------
* Both control weights at 0 is the released state, in which the line settles
* at the receiver's termination. In an edge the weights cross at 0.5, so the
* output stays 40 ohm throughout. The DRAM is not the IP, so its 200 fF pad
* takes no cscale.

.subckt lvstl_driver pin ctl_pu ctl_pd
.param rdrv=40 cpad=200f
BPU 0 pin i=({vddq}-v(pin))*min(max(v(ctl_pu),0),1)/{rdrv}
BPD pin 0 i=v(pin)*min(max(v(ctl_pd),0),1)/{rdrv}
CPAD pin 0 {cpad}
.ends
