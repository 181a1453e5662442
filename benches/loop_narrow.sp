* loop_narrow - replica bias loop gain in band 1 at 0.4 V and in band 15 at 1.4 V
.include circuits/ring.spice

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
* high = 0 runs band 1 at the low control end, high = 1 band 15 at the high end
.param high = 0

vvco     vdd      0  {vdd}
vaux     aux      0  {vdd}

vdrive   ctrlsrc  0  {vctrl_min + high * (vctrl_max - vctrl_min)}
rctrl    ctrlsrc  vctrl  10k

vrefsrc  refsrc   0  {vdd - vswing}
rref     refsrc   vref   5k

venable  drive    0  {vdd}
xenable  drive    0 0 aux aux en  sky130_fd_sc_hd__buf_2

* band pins from kit buffers, code 0001 or 1111
vbit3    bin3     0  {vdd * high}
vbit2    bin2     0  {vdd * high}
vbit1    bin1     0  {vdd * high}
vbit0    bin0     0  {vdd}
xband3   bin3     0 0 aux aux band3  sky130_fd_sc_hd__buf_2
xband2   bin2     0 0 aux aux band2  sky130_fd_sc_hd__buf_2
xband1   bin1     0 0 aux aux band1  sky130_fd_sc_hd__buf_2
xband0   bin0     0 0 aux aux band0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bias, core and ring
* ------------------------------------------------------------------------------
xbias    vdd 0 vctrl en enb band3 band2 band1 band0 vbn vfloor  vtoi
xcore    vdd 0 vref probe vbn vfloor en vbp vlow  core
xring    vdd 0 vbp vbn outp outn                ring

* Tian probe
* The series source sits between vlow and the core's fb port, outside the
* core, so vlow keeps the OTA input load in both runs.
vinj     probe  vlow  dc 0 ac 0
iinj     0      vlow  dc 0 ac 0

* copy of one delay-cell tail
vsense   sense    0  0.6
xsense   sense vbn 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision for the post
set numdgt=15

foreach end 0 1
  set name = low
  if $end = 1
    set name = high
  end
  alterparam high = $end
  reset

  * operating point
  op
  wrdata loop_{$name}_op.txt v(vbp) v(vlow) v(vref) i(vsense) v(vdd) v(band3) v(band2) v(band1) v(band0)

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 100 10g
  wrdata loop_{$name}_vinj.txt v(vlow) v(probe) v(vbp)

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 100 10g
  wrdata loop_{$name}_iinj.txt i(vinj)
  destroy all
end
.endc
.end
