* softstart: the error amplifier's reference
.subckt softstart VREF FB REF HOLD EN IB ISS VCTL VSS

* control inverters
XMHN HOLDB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMHP HOLDB HOLD VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMEP ENB EN VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* held VC, the ota's reference in hold, preset while disabled
* 0.4 VCTL sits just under the ramp's valley (5/12 VCTL): duty starts at
* zero. 300 kohm draws 4 uA, only while EN is low
XMPD VD EN VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XRPA VD VCL VSS rhigh w=0.5e-6 l=66e-6 m=1 b=0
XRPB VCL VSS VSS rhigh w=0.5e-6 l=44e-6 m=1 b=0
XMPN VCS ENB VCL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPP VCS EN VCL VCTL sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* 4 pF: the ota's input charge at power-up moves it by under 4 mV
XCVCS VCS VSS cap_cmim w=51.6e-6 l=51.6e-6 m=1

* the output's level in hold: half of FB from a divider of its own, so that
* CG's charging current does not move FBN; SS follows it through a T-switch
* whose middle goes to VREF in run, where SS sits, so that nothing leaks
XRH1 FB ST VSS rhigh w=0.5e-6 l=7.4e-6 m=1 b=0
XRH2 ST SB VSS rhigh w=0.5e-6 l=7.4e-6 m=1 b=0
XMHB SB HOLD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMT1N TM HOLD ST VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT1P TM HOLDB ST VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMT2N SS HOLD TM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT2P SS HOLDB TM VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMT3N TM HOLDB VREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT3P TM HOLD VREF VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* SS = VREF less the gap held on CG at RUN: it follows VREF's 0.1 V/us
* exactly, while ISS (half a unit of the ramp's mirror, so with the ramp's
* spread and not IB's) closes the gap at about 0.02 V/us
* more. Only the gap's closing depends on a current
XCG VREF SS cap_cmim w=63.2e-6 l=63.2e-6 m=1
XMGW1 GB HOLD ISS VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* ISS to VSS in hold: it has a DC level while disabled
XMGD ISS HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMGW2 SS DONE GB VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* comparator: UP high once SS is above VREF
* PMOS pair in weak inversion, so its tail keeps headroom with both
* inputs at 0.5 V and VCTL 1.1 V, cold
XMCT CT IB VCTL VCTL sg13_lv_pmos w=0.8u l=1u ng=1 m=1
XMC1 D3 VREF CT CT sg13_lv_pmos w=8u l=1u ng=1 m=1
XMC2 Y SS CT CT sg13_lv_pmos w=8u l=1u ng=1 m=1
XMC3 D3 D3 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XMC4 Y D3 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
* Y swings only to about 0.4 V at low inputs: a long NMOS (low
* threshold) against 1 uA makes the logic level
XMYP UP IB VCTL VCTL sg13_lv_pmos w=0.4u l=1u ng=1 m=1
XMYN UP Y VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1

* done latch: set by UP, cleared by HOLD
XMLP1 L1 HOLD VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMLP2 DONE DONEX L1 VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMLN1 DONE HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLN2 DONE DONEX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLP3 L2 UP VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMLP4 DONEX DONE L2 VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMLN3 DONEX UP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLN4 DONEX DONE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMDP DONEB DONE VCTL VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMDN DONEB DONE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* handover: SS onto VREF
XMBN SS DONE VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMBP SS DONEB VREF VCTL sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* 0.15 us with the ota's input: the start of the ramp comes in gradually,
* and CSF takes the REF node's charge when the mux switches at RUN
XRS SS SF VSS rhigh w=0.5e-6 l=55e-6 m=1 b=0
XCSF SF VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1

* reference mux: VCS in hold through a T-switch, SF in run
XMRN REF HOLDB SF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMRP REF HOLD SF VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMQ1N QM HOLD VCS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ1P QM HOLDB VCS VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMQ2N REF HOLD QM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ2P REF HOLDB QM VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMQ3N QM HOLDB VREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ3P QM HOLD VREF VCTL sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* wire loads: 1 fF a net plus 0.5 fF a device pin
CW_CT CT VSS 2.5f
CW_D3 D3 VSS 3f
CW_DONE DONE VSS 5.5f
CW_DONEB DONEB VSS 2.5f
CW_DONEX DONEX VSS 3.5f
CW_ENB ENB VSS 2.5f
CW_ISS ISS VSS 3f
CW_GB GB VSS 2f
CW_HOLDB HOLDB VSS 5.5f
CW_L1 L1 VSS 2f
CW_L2 L2 VSS 2f
CW_QM QM VSS 4f
CW_REF REF VSS 3f
CW_SB SB VSS 2f
CW_SF SF VSS 3f
CW_SS SS VSS 5f
CW_ST ST VSS 3f
CW_TM TM VSS 4f
CW_UP UP VSS 3f
CW_VCL VCL VSS 3f
CW_VCS VCS VSS 3.5f
CW_VD VD VSS 2f
CW_Y Y VSS 2.5f
.ends softstart
