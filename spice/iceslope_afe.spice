* Iceslope analog front end and Wilkinson converter
.subckt iceslope_afe VDDA VDDD VSS XIN VREF IBIAS INJ PD TEST XCLAMP_N ZRESET_N HRESET_N RFOPEN ARM HOLD RUNDOWN CMP

* CONTROL LINES UP TO VDDA
* The clamp and reset pins are active low, and their shifters give the complement first.
xlpd      VDDA VDDD VSS PD      pd_h      pd_hb      lvlup
xltest    VDDA VDDD VSS TEST    test_h    test_hb    lvlup
xlxclamp  VDDA VDDD VSS XCLAMP_N xclamp_hb xclamp_h  lvlup
xlzreset  VDDA VDDD VSS ZRESET_N zreset_hb zreset_h  lvlup
xlrfopen  VDDA VDDD VSS RFOPEN  rfopen_h  rfopen_hb  lvlup
xlhreset  VDDA VDDD VSS HRESET_N hreset_hb hreset_h  lvlup
xlarm     VDDA VDDD VSS ARM     arm_h     arm_hb     lvlup
xlhold    VDDA VDDD VSS HOLD    hold_h    hold_hb    lvlup
xlrun     VDDA VDDD VSS RUNDOWN run_h     run_hb     lvlup

* BIAS
xbias VDDA VSS IBIAS pd_h pd_hb vbn vbnc vbp vbpc bias

* CHARGE AMPLIFIER
* Y is the reference itself, and X is tied to the follower input here.
xfe VDDA VSS VREF XIN XIN VREF z INJ vbn vbnc vbp vbpc pd_h pd_hb test_h test_hb
+ xclamp_h xclamp_hb zreset_h zreset_hb rfopen_h rfopen_hb trim trim frontend

* WILKINSON CONVERTER
xpk  VDDA VSS VREF z holdc vbn vbnc vbp vbpc pd_h pd_hb arm_h arm_hb hold_h hold_hb hreset_h hreset_hb peakhold
xrun VDDA VSS VREF holdc vbn vbnc vbp vbpc pd_h pd_hb run_h run_hb rundown
xcmp VDDA VSS VREF holdc cmp_h vbn vbnc vbp vbpc pd_h pd_hb comparator
xldn VDDA VDDD VSS cmp_h CMP lvldn

* WIRE LOADS
* Estimates for the routes between blocks, until the channel is drawn.
xwxin   XIN   VSS cparasitic C=150f
xwz     z     VSS cparasitic C=60f
xwholdc holdc VSS cparasitic C=40f
xwvref  VREF  VSS cparasitic C=200f
xwvbn   vbn   VSS cparasitic C=30f
xwvbnc  vbnc  VSS cparasitic C=30f
xwvbp   vbp   VDDA cparasitic C=30f
xwvbpc  vbpc  VDDA cparasitic C=30f
.ends iceslope_afe
