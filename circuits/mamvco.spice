* ==============================================================================
* mamvco.spice - replica-biased ring VCO, top level
* ==============================================================================

.subckt mamvco vdd vss vctrl vref en band3 band2 band1 band0 out

* bias and enable
xbias   vdd vss vctrl en enb band3 band2 band1 band0 vbn vfloor  vtoi

* replica loop
xcore   vdd vss vref vlow vbn vfloor en vbp vlow core

* oscillator
xring   vdd vss vbp vbn outp outn                ring

* output
xbuffer vdd vss outp outn en out                 buffer

.ends mamvco
