* vtoi_settle - tail current settling from enable, vtoi with its gate loads

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
* high = 0 runs the low control end, high = 1 the high end
.param high  = 0
.param tedge = 1n

vvco     vdd      0  {vdd}
vaux     aux      0  {vdd}

vdrive   ctrlsrc  0  {vctrl_min + high * (vctrl_max - vctrl_min)}
rctrl    ctrlsrc  vctrl  10k

venable  drive    0  pwl(0 0 5n 0 {5n+tedge} {vdd})
xenable  drive    0 0 aux aux en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device and gate loads
* ------------------------------------------------------------------------------
xdut     vdd 0 vctrl en enb vbn vfloor  vtoi

* tails of the four delay cells and the replica
* Drains sit at a fixed tail level, so each gate carries its saturated
* capacitance and no ring dynamics enter the figure.
vtail    tail     0  1.0
xtail1   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail2   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail3   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail4   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail5   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=21 l=1 nf=7 ad=3.48 as=3.48 pd=25.64 ps=25.64

* OTA tail, tracking and fixed shares
* The fixed share has a drain source of its own, which reports its current.
xotat    tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=3  l=1      ad=0.87 as=0.87 pd=6.58 ps=6.58
vfixed   fixed    0  1.0
xotaf    fixed vfloor 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=3.48 pd=26.32 ps=26.32

* copy of one delay-cell tail, as in the whole-circuit benches
vsense   sense    0  0.6
xsense   sense vbn   0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.control
set num_threads=1
foreach end 0 1
  alterparam high = $end
  reset
  tran 20p 400n
  let tail  = -i(vsense) * 1e6
  let share = -i(vfixed) * 1e6
  meas tran final  avg tail  from=350n to=400n
  meas tran floor  avg share from=350n to=400n

  * Settled from the last sample outside 0.5 % of the final value, reached
  * from the first sample within 1 %. Times count from the enable edge.
  let outside   = abs(tail - final) gt 0.005 * final
  let below     = tail lt 0.99 * final
  let away      = abs(share - floor) gt 0.005 * floor
  let settle_ns = (vecmax(time * outside) - 5.5n) * 1e9
  let reach_ns  = (vecmin(time + 1 * below) - 5.5n) * 1e9
  let floor_ns  = (vecmax(time * away) - 5.5n) * 1e9
  echo "control end $end: tail $&final uA, fixed share $&floor uA"
  echo "tail_ua = $&final"
  echo "fixed_ua = $&floor"
  echo "reach_ns = $&reach_ns"
  echo "settle_ns = $&settle_ns"
  echo "floor_settle_ns = $&floor_ns"
  destroy all
end
.endc
.end
