front end transfer for the channel model: gain, Rf, Cf, lag and Z rest
.include ../rig.inc

.param cd=40p
.param charge=18p istep=15u
.param t0=0.5u edge=2n
.param txcl={t0+0.5u} tzrs={t0+1.3u} ttrack={t0+1.8u} thold={t0+3.2u}
.param tq={t0+2u} tstep={t0+4.5u} tend={t0+10u}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xvref vref_pin vref_src
vrefmeter vref_pin vref 0
xib ibias ibias_src
xbias vdda 0 ibias low high vbn vbnc vbp vbpc bias

* CONTROL LINES
* A normal window from t0, with the null running until the Z reset opens. The TEST lines stay low.
vxcl xcl 0 pwl(0 {vdd} {txcl} {vdd} {txcl+edge} 0)
vxclb xclb 0 pwl(0 0 {txcl} 0 {txcl+edge} {vdd})
vzrs zrs 0 pwl(0 {vdd} {tzrs} {vdd} {tzrs+edge} 0)
vzrsb zrsb 0 pwl(0 0 {tzrs} 0 {tzrs+edge} {vdd})
varm arm 0 pwl(0 0 {tzrs} 0 {tzrs+edge} {vdd} {ttrack} {vdd} {ttrack+edge} 0)
varmb armb 0 pwl(0 {vdd} {tzrs} {vdd} {tzrs+edge} 0 {ttrack} 0 {ttrack+edge} {vdd})
vhold hold 0 pwl(0 0 {thold} 0 {thold+edge} {vdd})
vholdb holdb 0 pwl(0 {vdd} {thold} {vdd} {thold+edge} 0)
vinj inj 0 {vdd/2+0.5}

* FRONT END
* Loaded by the peak detector and the wire loads of the channel, as in iceslope_afe.
xfe vdda 0 vref xin xin vref z inj vbn vbnc vbp vbpc low high low high
+ xcl xclb zrs zrsb low high trim trim frontend
xpk vdda 0 vref_pin z holdc vbn vbnc vbp vbpc low high arm armb hold holdb zrs zrsb peakhold
xwxin xin 0 cparasitic C=150f
xwz z 0 cparasitic C=60f
xwholdc holdc 0 cparasitic C=40f

* DETECTOR
* The 18 pC pulse of the channel bench at tq, then a current step from tstep that Z settles on.
cdet xin 0 {cd}
ileak xin 0 10p
idet xin 0 pwl(0 0 {tq} 0 {tq+5n} {charge/400n} {tq+400n} {charge/400n} {tq+405n} 0
+ {tstep} 0 {tstep+5n} {istep})

.save v(z) v(vref) v(vref_pin) i(vrefmeter)
.tran 0.5n {tend}

* REST
.meas tran z_rest find par('v(z)-v(vref)') at={tq-10n}
.meas tran i_rest find i(vrefmeter) at={tq-10n}

* TIME CONSTANT
* Z decays on Rf and Cf alone once the pulse is over.
.meas tran z_early find par('v(z)-v(vref)') at={tq+0.8u}
.meas tran z_late find par('v(z)-v(vref)') at={tq+1.8u}
.meas tran tau param='1u/ln((z_early-z_rest)/(z_late-z_rest))'

* TRANSIMPEDANCE AND CURRENT GAIN
* The step settles over eight time constants, and the Z current returns through the VREF pin.
.meas tran z_step find par('v(z)-v(vref)') at={tend-10n}
.meas tran i_step find i(vrefmeter) at={tend-10n}
.meas tran transimpedance param='(z_step-z_rest)/istep'
.meas tran conveyor_gain param='-(i_step-i_rest)/istep'
.meas tran rf param='transimpedance/conveyor_gain'
.meas tran cf param='tau/rf'

* LAG
* Early in the pulse Z follows the Rf Cf step response, delayed by the conveyor. The 5 ns edge
* counts as a step at its middle.
.param level=0.08
.meas tran cross when par('v(z)-v(vref)')={level} rise=1 from={tq}
.meas tran conveyor_lag param='cross-tq-2.5n+tau*ln(1-(level-z_rest)/(charge/400n*transimpedance))'

* PEAK
.meas tran z_peak find par('v(z)-v(vref)') at={tq+405n}

* FIGURES
.meas tran tau_ns param='tau*1e9'
.meas tran transimpedance_kohm param='transimpedance*1e-3'
.meas tran rf_kohm param='rf*1e-3'
.meas tran cf_pf param='cf*1e12'
.meas tran conveyor_lag_ns param='conveyor_lag*1e9'
.meas tran z_rest_mv param='z_rest*1e3'
.meas tran z_peak_mv param='(z_peak-z_rest)*1e3'
.end
