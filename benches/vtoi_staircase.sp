* vtoi_staircase - tail current per control step at three supplies

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* pick = 0 runs the corner supply, 1 vdd_min, 2 vdd_max
.param pick    = 0
.param nominal = {vdd}
.param supply  = {pick == 0 ? nominal : (pick == 1 ? vdd_min : vdd_max)}
.param tfirst  = 150n
.param tstep   = 60n
.param tedge   = 1n
.param dctrl   = {(vctrl_max - vctrl_min) / 10}

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
vvco     vdd      0  {supply}
vaux     aux      0  {supply}

vdrive   drive    0  pwl(0 {vctrl_min}
+  {tfirst}          {vctrl_min}             {tfirst+tedge}          {vctrl_min+1*dctrl}
+  {tfirst+1*tstep}  {vctrl_min+1*dctrl}     {tfirst+1*tstep+tedge}  {vctrl_min+2*dctrl}
+  {tfirst+2*tstep}  {vctrl_min+2*dctrl}     {tfirst+2*tstep+tedge}  {vctrl_min+3*dctrl}
+  {tfirst+3*tstep}  {vctrl_min+3*dctrl}     {tfirst+3*tstep+tedge}  {vctrl_min+4*dctrl}
+  {tfirst+4*tstep}  {vctrl_min+4*dctrl}     {tfirst+4*tstep+tedge}  {vctrl_min+5*dctrl}
+  {tfirst+5*tstep}  {vctrl_min+5*dctrl}     {tfirst+5*tstep+tedge}  {vctrl_min+6*dctrl}
+  {tfirst+6*tstep}  {vctrl_min+6*dctrl}     {tfirst+6*tstep+tedge}  {vctrl_min+7*dctrl}
+  {tfirst+7*tstep}  {vctrl_min+7*dctrl}     {tfirst+7*tstep+tedge}  {vctrl_min+8*dctrl}
+  {tfirst+8*tstep}  {vctrl_min+8*dctrl}     {tfirst+8*tstep+tedge}  {vctrl_min+9*dctrl}
+  {tfirst+9*tstep}  {vctrl_min+9*dctrl}     {tfirst+9*tstep+tedge}  {vctrl_max})
rctrl    drive    vctrl  10k

venable  enable   0  pwl(0 0 5n 0 {5n+tedge} {supply})
xenable  enable   0 0 aux aux en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device and gate loads
* ------------------------------------------------------------------------------
xdut     vdd 0 vctrl en enb vbn vfloor  vtoi

vtail    tail     0  1.0
xtail1   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail2   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail3   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail4   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail5   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=21 l=1 nf=7 ad=3.48 as=3.48 pd=25.64 ps=25.64
xotat    tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=3  l=1      ad=0.87 as=0.87 pd=6.58 ps=6.58
xotaf    tail vfloor 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

vsense   sense    0  0.6
xsense   sense vbn   0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.control
set num_threads=1
let corner = vector(11)
let lowest = vector(11)
let highest = vector(11)

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------
* Each level is the mean over the last 15 ns of its step.
foreach pick 0 1 2
  alterparam pick = $pick
  reset
  tran 20p 750n
  let tail = -i(vsense) * 1e6
  let step = 0
  while step < 11
    let stop  = 150n + step * 60n
    let start = stop - 15n
    meas tran level avg tail from=$&start to=$&stop
    if $pick = 0
      let const.corner[step] = level
    end
    if $pick = 1
      let const.lowest[step] = level
    end
    if $pick = 2
      let const.highest[step] = level
    end
    let step = step + 1
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
setplot const
let rising = 0
let smallest = 1e3
let step = 0
while step < 10
  let here = corner[step]
  let rise = 100 * (corner[step + 1] - here) / here
  let control = 0.4 + 0.1 * step
  echo "step $&control V: $&here uA, rise $&rise %"
  if rise > 1
    let rising = rising + 1
  end
  if rise < smallest
    let smallest = rise
  end
  let step = step + 1
end
let bottom = corner[0]
let top = corner[10]
echo "step 1.4 V: $&top uA"
echo "tail_low_ua = $&bottom"
echo "tail_high_ua = $&top"
echo "rising_steps = $&rising"
echo "min_rise_pct = $&smallest"

* supply shift at the low, middle and high control levels
foreach step 0 5 10
  let below = lowest[$step]
  let above = highest[$step]
  let shift = 100 * abs(above - below) / below
  echo "level $step: $&below uA at vdd_min, $&above uA at vdd_max"
  echo "shift_pct = $&shift"
end
.endc
.end
