peak detector, rundown and comparator for the channel model
.include ../rig.inc

.param edge=2n
.param thrst=1.3u ttrack=1.8u thold=3.2u trun=3.4u tend=9.4u
.param tq=2u

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xvref vref vref_src
xib ibias ibias_src
vlow low 0 0
vhigh high 0 {vdd}
xbias vdda 0 ibias low high vbn vbnc vbp vbpc bias

* CONTROL LINES
* One window: HOLDC reset until 1.3 us, ARM to 1.8 us, TRACK to 3.2 us, HOLD, and RUNDOWN from
* 3.4 us to the end.
vhrst hrst 0 pwl(0 {vdd} {thrst} {vdd} {thrst+edge} 0)
vhrstb hrstb 0 pwl(0 0 {thrst} 0 {thrst+edge} {vdd})
varm arm 0 pwl(0 0 {thrst} 0 {thrst+edge} {vdd} {ttrack} {vdd} {ttrack+edge} 0)
varmb armb 0 pwl(0 {vdd} {thrst} {vdd} {thrst+edge} 0 {ttrack} 0 {ttrack+edge} {vdd})
vhold hold 0 pwl(0 0 {thold} 0 {thold+edge} {vdd})
vholdb holdb 0 pwl(0 {vdd} {thold} {vdd} {thold+edge} 0)
vrun run 0 pwl(0 0 {trun} 0 {trun+edge} {vdd})
vrunb runb 0 pwl(0 {vdd} {trun} {vdd} {trun+edge} 0)

* Z SOURCE
* The detector pulse of the channel bench as the conveyed current into Rf and Cf of the kit.
.subckt zsource z vref params: charge=1p
ipulse 0 z pwl(0 0 {tq} 0 {tq+5n} {charge/400n} {tq+400n} {charge/400n} {tq+405n} 0)
xrf z vref 0 rppd w=1u l=127.4u b=0
xcf1 z vref cap_cmim w=36.5u l=36.5u
xcf2 z vref cap_cmim w=36.5u l=36.5u
xcf3 z vref cap_cmim w=36.5u l=36.5u
xcf4 z vref cap_cmim w=36.5u l=36.5u
xcf5 z vref cap_cmim w=36.5u l=36.5u
xcf6 z vref cap_cmim w=36.5u l=36.5u
xcf7 z vref cap_cmim w=36.5u l=36.5u
xcf8 z vref cap_cmim w=36.5u l=36.5u
xcf9 z vref cap_cmim w=36.5u l=36.5u
xcf10 z vref cap_cmim w=36.5u l=36.5u
xwz z 0 cparasitic C=60f
.ends zsource

* CONVERTER
* Peak detector, rundown and comparator on HOLDC, with CMP brought down to VDDD.
.subckt converter vdda vddd vref in holdc cmp vbn vbnc vbp vbpc arm armb hold holdb hrst hrstb run runb
xpk vdda 0 vref in holdc vbn vbnc vbp vbpc 0 vdda arm armb hold holdb hrst hrstb peakhold
xrd vdda 0 vref holdc vbn vbnc vbp vbpc 0 vdda run runb rundown
xcmp vdda 0 vref holdc cmp_h vbn vbnc vbp vbpc 0 vdda comparator
xldn vdda vddd 0 cmp_h cmp lvldn
xwholdc holdc 0 cparasitic C=40f
.ends converter

* CASES
xz0 z0 vref zsource charge=0
xz1 z1 vref zsource charge=1.0p
xz4 z4 vref zsource charge=4.4p
xz18 z18 vref zsource charge=18p
xc0 vdda vddd vref z0 h0 cmp0 vbn vbnc vbp vbpc arm armb hold holdb hrst hrstb run runb converter
xc1 vdda vddd vref z1 h1 cmp1 vbn vbnc vbp vbpc arm armb hold holdb hrst hrstb run runb converter
xc4 vdda vddd vref z4 h4 cmp4 vbn vbnc vbp vbpc arm armb hold holdb hrst hrstb run runb converter
xc18 vdda vddd vref z18 h18 cmp18 vbn vbnc vbp vbpc arm armb hold holdb hrst hrstb run runb converter

* RUNDOWN CURRENT
* A second source with its output held mid-range, VREF + 0.4 V, through a meter.
vout out_src 0 {vdd/2+0.4}
vmeter out_src out 0
xrdi vdda 0 vref out vbn vbnc vbp vbpc 0 vdda run runb rundown

.save v(vref) v(z0) v(z1) v(z4) v(z18) v(h0) v(h1) v(h4) v(h18) v(cmp1) v(cmp4) v(cmp18)
+ v(xc1.xcmp.thresh) v(xc4.xcmp.thresh) v(xc18.xcmp.thresh) i(vmeter)
.tran 0.5n {tend}

* PEAK OFFSET AND LAG
* In ARM, HOLDC settles where the charging device balances the arm sink, which the empty window
* holds. After a pulse the charging device stops short of the peak by an offset and by the lag
* times the slope just before the falling edge, fitted over the three charges.
.meas tran zero_in find v(z0) at={trun}
.meas tran zero_held find v(h0) at={trun}
.meas tran arm_offset param='zero_held-zero_in'
.meas tran peak_1 max par('v(z1)-v(vref)')
.meas tran peak_4 max par('v(z4)-v(vref)')
.meas tran peak_18 max par('v(z18)-v(vref)')
.meas tran held_1 find par('v(h1)-v(vref)') at={trun}
.meas tran held_4 find par('v(h4)-v(vref)') at={trun}
.meas tran held_18 find par('v(h18)-v(vref)') at={trun}
.meas tran top_1 find par('v(z1)-v(vref)') at={tq+397.5n}
.meas tran top_4 find par('v(z4)-v(vref)') at={tq+397.5n}
.meas tran top_18 find par('v(z18)-v(vref)') at={tq+397.5n}
.meas tran early_1 find par('v(z1)-v(vref)') at={tq+377.5n}
.meas tran early_4 find par('v(z4)-v(vref)') at={tq+377.5n}
.meas tran early_18 find par('v(z18)-v(vref)') at={tq+377.5n}
.meas tran slope_1 param='(top_1-early_1)/20n'
.meas tran slope_4 param='(top_4-early_4)/20n'
.meas tran slope_18 param='(top_18-early_18)/20n'
.meas tran deficit_1 param='peak_1-held_1'
.meas tran deficit_4 param='peak_4-held_4'
.meas tran deficit_18 param='peak_18-held_18'
.meas tran slope_mean param='(slope_1+slope_4+slope_18)/3'
.meas tran deficit_mean param='(deficit_1+deficit_4+deficit_18)/3'
.meas tran peak_lag param='((slope_1-slope_mean)*(deficit_1-deficit_mean)+(slope_4-slope_mean)*(deficit_4-deficit_mean)
+ +(slope_18-slope_mean)*(deficit_18-deficit_mean))/((slope_1-slope_mean)^2+(slope_4-slope_mean)^2+(slope_18-slope_mean)^2)'
.meas tran peak_offset param='peak_lag*slope_mean-deficit_mean'

* RUNDOWN
* Chold is the capacitance that the measured current sees on HOLDC, loads included.
.meas tran i_rundown avg i(vmeter) from={trun+1u} to={tend-0.5u}
.meas tran run_top when par('v(h18)-v(vref)')=0.6 fall=1 td={trun}
.meas tran run_bottom when par('v(h18)-v(vref)')=0.05 fall=1 td={trun}
.meas tran chold param='i_rundown*(run_bottom-run_top)/0.55'

* COMPARATOR
* The delay runs from HOLDC crossing the threshold node to CMP at VDDD/2, and the model takes
* the mean of three start levels.
.meas tran pedestal find par('v(vref)-v(xc18.xcmp.thresh)') at={trun}
.meas tran cross_1 when par('v(h1)-v(xc1.xcmp.thresh)')=0 fall=1 td={trun}
.meas tran cross_4 when par('v(h4)-v(xc4.xcmp.thresh)')=0 fall=1 td={trun}
.meas tran cross_18 when par('v(h18)-v(xc18.xcmp.thresh)')=0 fall=1 td={trun}
.meas tran trip_1 when v(cmp1)={vddd/2} fall=1 td={trun}
.meas tran trip_4 when v(cmp4)={vddd/2} fall=1 td={trun}
.meas tran trip_18 when v(cmp18)={vddd/2} fall=1 td={trun}
.meas tran delay_1 param='trip_1-cross_1'
.meas tran delay_4 param='trip_4-cross_4'
.meas tran delay_18 param='trip_18-cross_18'
.meas tran cmp_delay param='(delay_1+delay_4+delay_18)/3'
.meas tran cmp_spread param='max(delay_1, max(delay_4, delay_18))-min(delay_1, min(delay_4, delay_18))'

* FIGURES
.meas tran arm_offset_mv param='arm_offset*1e3'
.meas tran peak_offset_mv param='peak_offset*1e3'
.meas tran peak_lag_ns param='peak_lag*1e9'
.meas tran i_rundown_ua param='i_rundown*1e6'
.meas tran chold_pf param='chold*1e12'
.meas tran pedestal_mv param='pedestal*1e3'
.meas tran cmp_delay_ns param='cmp_delay*1e9'
.meas tran cmp_spread_ns param='cmp_spread*1e9'
.end
