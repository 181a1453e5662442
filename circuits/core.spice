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
* Rz is about 1.15/gm of the replica load at the 0.4 V end (6.7 kOhm at tt),
* so the Miller zero stays in the left half-plane at every corner.
xcc   vbp  mid       sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrz   mid  vlow vss  sky130_fd_pr__res_high_po  w=1  l=20

* estimated wire load
cwb   vbp  vss 20f

.ends core
