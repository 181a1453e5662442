* band_switch - frequency settling after a step of one band code at mid control
.include circuits/ring.spice
.include circuits/mamvco.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Code 7 to 8 turns every band pin over at once. Code 0 steps into band 8,
* the calibration's first trial, and back into the wide mode.
.param code    = 7
.param target  = {code == 0 ? 8 : code + 1}
.param tup     = 20n
.param thold   = 270n
.param tdown   = {tup + thold}
.param tedge   = 1n
.param vmid    = {(vctrl_min + vctrl_max) / 2}

* bits of the code and of its target
.param bit0    = {code - 2 * floor(code / 2)}
.param bit1    = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2    = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3    = {floor(code / 8) - 2 * floor(code / 16)}
.param target0 = {target - 2 * floor(target / 2)}
.param target1 = {floor(target / 2) - 2 * floor(target / 4)}
.param target2 = {floor(target / 4) - 2 * floor(target / 8)}
.param target3 = {floor(target / 8) - 2 * floor(target / 16)}

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
vvco     vdd      0  {vdd}
vaux     aux      0  {vdd}

vdrive   drive    0  {vmid}
rctrl    drive    vctrl  10k

vrefsrc  refsrc   0  {vdd - vswing}
rref     refsrc   vref   5k

venable  enable   0  {vdd}
xenable  enable   0 0 aux aux en  sky130_fd_sc_hd__buf_2

* band pins from kit buffers, the target code at tup and back at tdown
vbit3    bin3     0  pwl(0 {vdd*bit3} {tup} {vdd*bit3} {tup+tedge} {vdd*target3}
+                        {tdown} {vdd*target3} {tdown+tedge} {vdd*bit3})
vbit2    bin2     0  pwl(0 {vdd*bit2} {tup} {vdd*bit2} {tup+tedge} {vdd*target2}
+                        {tdown} {vdd*target2} {tdown+tedge} {vdd*bit2})
vbit1    bin1     0  pwl(0 {vdd*bit1} {tup} {vdd*bit1} {tup+tedge} {vdd*target1}
+                        {tdown} {vdd*target1} {tdown+tedge} {vdd*bit1})
vbit0    bin0     0  pwl(0 {vdd*bit0} {tup} {vdd*bit0} {tup+tedge} {vdd*target0}
+                        {tdown} {vdd*target0} {tdown+tedge} {vdd*bit0})
xband3   bin3     0 0 aux aux band3  sky130_fd_sc_hd__buf_2
xband2   bin2     0 0 aux aux band2  sky130_fd_sc_hd__buf_2
xband1   bin1     0 0 aux aux band1  sky130_fd_sc_hd__buf_2
xband0   bin0     0 0 aux aux band0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
xdut     vdd 0 vctrl vref en band3 band2 band1 band0 out  mamvco

* divide-by-two flip-flop plus wiring
xdivide  out qn 0 0 aux aux q qn  sky130_fd_sc_hd__dfxbp_1
cload    out 0  10f

* copy of one delay-cell tail, as in tune
vsense   sense    0  0.6
xsense   sense xdut.vbn 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.ic v(xdut.outp)=1.6 v(xdut.outn)=1.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Starts from the operating point as bands does. Each step is judged 200 ns
* after it against its last 40 ns.
save v(vdd) v(out) i(vsense) v(band3) v(band2) v(band1) v(band0)
* stop at tdown + thold
tran 20p 560n
wrdata band_switch.txt v(vdd) v(out) i(vsense) v(band3) v(band2) v(band1) v(band0)
.endc
.end
