* ==============================================================================
* core.spice - replica bias loop with Miller compensation
* ==============================================================================

.subckt core vdd vss vref fb vbn vfloor en vbp vlow

* loop
* A rising vbp lowers vlow, so vlow drives the non-inverting input. That
* input is the port fb, tied to vlow at the top level, so that a bench can
* break the loop outside the drawn core.
xota  vdd vss fb   vref vbp vbn vfloor en  ota
xrep  vdd vss vbp vbn vlow                 replica

* miller compensation
* Rz is about 18 kOhm, 1.7/gm of the replica load at the 0.4 V end at tt and
* above 1/gm at ff_hot, so the Miller zero stays in the left half-plane. A
* larger Rz or Cc slows the settling tail after start-up, whose time constant
* is Cc (Rz + 1/gm) at ss_cold. Rz is drawn as three segments of the generic
* res_high_po at w = 1; the fixed-width models are noiseless in ngspice.
* Cc is drawn at 20.5 um a side because the extraction adds about 36 fF from
* the top plate to the bottom plate outside the device, which makes up the
* 0.88 pF of the loop design.
xcc   vbp  mid       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
xrz1  mid  rz1  vss  sky130_fd_pr__res_high_po  w=1  l=17.87
xrz2  rz1  rz2  vss  sky130_fd_pr__res_high_po  w=1  l=17.87
xrz3  rz2  vlow vss  sky130_fd_pr__res_high_po  w=1  l=17.87

.ends core
