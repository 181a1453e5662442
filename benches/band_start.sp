* band_start - frequency settling from enable with a narrow band code held
.include circuits/ring.spice
.include circuits/mamvco.spice

* ------------------------------------------------------------------------------
* Code and control
* ------------------------------------------------------------------------------
* The lowest band runs at the low control end and the highest at the high
* end, the least and the most narrow-band tail current.
.param code   = 1
.param level  = {code < 8 ? vctrl_min : vctrl_max}
.param tedge  = 1n

* bits of the code held
.param bit0   = {code - 2 * floor(code / 2)}
.param bit1   = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2   = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3   = {floor(code / 8) - 2 * floor(code / 16)}

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
vvco     vdd      0  {vdd}
vaux     aux      0  {vdd}

vdrive   ctrlsrc  0  {level}
rctrl    ctrlsrc  vctrl  10k

vrefsrc  refsrc   0  {vdd - vswing}
rref     refsrc   vref   5k

venable  drive    0  pwl(0 0 5n 0 {5n+tedge} {vdd})
xenable  drive    0 0 aux aux en  sky130_fd_sc_hd__buf_2

* band pins from kit buffers, held from the start
vbit3    bin3     0  {vdd * bit3}
vbit2    bin2     0  {vdd * bit2}
vbit1    bin1     0  {vdd * bit1}
vbit0    bin0     0  {vdd * bit0}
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

* copy of one delay-cell tail, as in startup
vsense   sense    0  0.6
xsense   sense xdut.vbn 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Judged as startup is, at the same 20 ps step.
save v(drive) v(vdd) v(out) i(vsense) v(band3) v(band2) v(band1) v(band0)
tran 20p 510n
wrdata band_start.txt v(drive) v(vdd) v(out) i(vsense) v(band3) v(band2) v(band1) v(band0)
.endc
.end
