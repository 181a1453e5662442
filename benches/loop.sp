* loop - replica bias loop gain by Tian's injection at both control ends
.include circuits/ring.spice

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
* high = 0 runs the low control end, high = 1 the high end
.param high = 0

vvco     vdd      0  {vdd}
vaux     aux      0  {vdd}

vdrive   ctrlsrc  0  {vctrl_min + high * (vctrl_max - vctrl_min)}
rctrl    ctrlsrc  vctrl  10k

vrefsrc  refsrc   0  {vdd - vswing}
rref     refsrc   vref   5k

venable  drive    0  {vdd}
xenable  drive    0 0 aux aux en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bias, core and ring
* ------------------------------------------------------------------------------
xbias    vdd 0 vctrl en enb vbn vfloor          vtoi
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
foreach end 0 1
  alterparam high = $end
  reset
  op
  let tail = -i(vsense) * 1e6
  echo "control end $end: tail $&tail uA, vbp $&v(vbp) V, vlow $&v(vlow) V, vref $&v(vref) V"
  set opplot = $curplot

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 100 10g
  set vplot = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 100 10g

  * loop gain
  let tv  = -{$vplot}.v(vlow) / {$vplot}.v(probe)
  let ti  = (1 + i(vinj)) / (-i(vinj))
  let tl  = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  let ota = db({$vplot}.v(vbp) / {$vplot}.v(probe))
  let rep = db({$vplot}.v(vlow) / {$vplot}.v(vbp))

  * first unity crossing
  let lf = ln(real(frequency))
  let n  = length(tdb)
  let k  = 0
  let found = 0
  while k < n - 1
    if tdb[k] >= 0
      if tdb[k+1] < 0
        let w     = tdb[k] / (tdb[k] - tdb[k+1])
        let fc    = exp(lf[k] + w * (lf[k+1] - lf[k])) / 1e6
        let pm    = 180 + tph[k] + w * (tph[k+1] - tph[k])
        let found = 1
        break
      end
    end
    let k = k + 1
  end

  let tail  = {$opplot}.tail
  let a0db  = ota[0]
  let repdb = rep[0]
  let tdb0  = tdb[0]
  echo "control end $end: loop gain $&tdb0 dB at 100 Hz"

  * below 10 uA the bias is dead and a margin would mean nothing
  if tail > 10
    echo "tail_ua = $&tail"
    echo "a0_db = $&a0db"
    echo "replica_gain_db = $&repdb"
    if found > 0
      echo "crossover_mhz = $&fc"
      echo "pm_deg = $&pm"
    else
      echo "no figure: no unity crossing at control end $end"
    end
  else
    echo "no figure: tail current $&tail uA"
  end
end
.endc
.end
