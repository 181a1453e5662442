* ==============================================================================
* ring.spice - four-stage differential ring
* ==============================================================================

.subckt ring vdd vss vbp vbn outp outn

* stages
* The crossed link from the last stage to the first gives the inversion.
x1    vdd vss outn outp s1p  s1n  vbp vbn delay_cell
x2    vdd vss s1p  s1n  s2p  s2n  vbp vbn delay_cell
x3    vdd vss s2p  s2n  s3p  s3n  vbp vbn delay_cell
x4    vdd vss s3p  s3n  outp outn vbp vbn delay_cell

.ends ring
