* ----------------------------------------------------------------------------
* espyn_ref.spice  Trimmed constant-gm current reference
* ----------------------------------------------------------------------------

.subckt espyn_ref VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF

* ----------------------------------------------------------------------------
* Device sizes
* ----------------------------------------------------------------------------
.param wcore  = 20    lcore   = 1
.param wmir   = 8     lmir    = 1
.param wpcas  = 8     lpcas   = 0.5
.param wncas  = 2     lncas   = 0.5
.param wdac   = 1     ldac    = 8
.param wswi   = 1     lswi    = 0.15
.param wnfeed = 2     lnfeed  = 1
.param wnbias = 0.5   lnbias  = 8
.param wpfeed = 2.5   lpfeed  = 1
.param wpbias = 0.5   lpbias  = 8
.param wpull  = 0.42  lpull   = 20
.param wsense = 2     lsense  = 1
.param wkick  = 1     lkick   = 0.5
.param rwidth = 1.41  rlength = 11.1

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* pmos mirror, two fingers a side
* Wide and short: the pfet threshold is near 1 V, and the diode side must
* leave room for the nmos cascode at 1.62 V and -40 C. The fingers are
* interdigitated as left, right, dac, dac, right, left between dummies.
XMP_LEFT1   left_mirror   mirror_gate  VDD           VDD  sky130_fd_pr__pfet_01v8 w={wmir} l={lmir} ad={wmir*0.29} as={wmir*0.29} pd={2*(wmir+0.29)} ps={2*(wmir+0.29)}
XMP_LEFT2   left_mirror   mirror_gate  VDD           VDD  sky130_fd_pr__pfet_01v8 w={wmir} l={lmir} ad={wmir*0.29} as={wmir*0.29} pd={2*(wmir+0.29)} ps={2*(wmir+0.29)}
XMP_RIGHT1  right_mirror  mirror_gate  VDD           VDD  sky130_fd_pr__pfet_01v8 w={wmir} l={lmir} ad={wmir*0.29} as={wmir*0.29} pd={2*(wmir+0.29)} ps={2*(wmir+0.29)}
XMP_RIGHT2  right_mirror  mirror_gate  VDD           VDD  sky130_fd_pr__pfet_01v8 w={wmir} l={lmir} ad={wmir*0.29} as={wmir*0.29} pd={2*(wmir+0.29)} ps={2*(wmir+0.29)}
XMP_DAC1    dac_mirror    mirror_gate  VDD           VDD  sky130_fd_pr__pfet_01v8 w={wmir} l={lmir} ad={wmir*0.29} as={wmir*0.29} pd={2*(wmir+0.29)} ps={2*(wmir+0.29)}
XMP_DAC2    dac_mirror    mirror_gate  VDD           VDD  sky130_fd_pr__pfet_01v8 w={wmir} l={lmir} ad={wmir*0.29} as={wmir*0.29} pd={2*(wmir+0.29)} ps={2*(wmir+0.29)}
XMP_DUMMY1  VDD           VDD          VDD           VDD  sky130_fd_pr__pfet_01v8 w={wmir} l={lmir} ad={wmir*0.29} as={wmir*0.29} pd={2*(wmir+0.29)} ps={2*(wmir+0.29)}
XMP_DUMMY2  VDD           VDD          VDD           VDD  sky130_fd_pr__pfet_01v8 w={wmir} l={lmir} ad={wmir*0.29} as={wmir*0.29} pd={2*(wmir+0.29)} ps={2*(wmir+0.29)}

* pmos cascodes, two fingers a side
XMPC_LEFT1  core_gate     bias_pcas    left_mirror   VDD  sky130_fd_pr__pfet_01v8 w={wpcas} l={lpcas} ad={wpcas*0.29} as={wpcas*0.29} pd={2*(wpcas+0.29)} ps={2*(wpcas+0.29)}
XMPC_LEFT2  core_gate     bias_pcas    left_mirror   VDD  sky130_fd_pr__pfet_01v8 w={wpcas} l={lpcas} ad={wpcas*0.29} as={wpcas*0.29} pd={2*(wpcas+0.29)} ps={2*(wpcas+0.29)}
XMPC_RIGHT1 mirror_gate   bias_pcas    right_mirror  VDD  sky130_fd_pr__pfet_01v8 w={wpcas} l={lpcas} ad={wpcas*0.29} as={wpcas*0.29} pd={2*(wpcas+0.29)} ps={2*(wpcas+0.29)}
XMPC_RIGHT2 mirror_gate   bias_pcas    right_mirror  VDD  sky130_fd_pr__pfet_01v8 w={wpcas} l={lpcas} ad={wpcas*0.29} as={wpcas*0.29} pd={2*(wpcas+0.29)} ps={2*(wpcas+0.29)}
XMPC_DAC1   dac_gate      bias_pcas    dac_mirror    VDD  sky130_fd_pr__pfet_01v8 w={wpcas} l={lpcas} ad={wpcas*0.29} as={wpcas*0.29} pd={2*(wpcas+0.29)} ps={2*(wpcas+0.29)}
XMPC_DAC2   dac_gate      bias_pcas    dac_mirror    VDD  sky130_fd_pr__pfet_01v8 w={wpcas} l={lpcas} ad={wpcas*0.29} as={wpcas*0.29} pd={2*(wpcas+0.29)} ps={2*(wpcas+0.29)}
XMPC_DUMMY1 VDD           VDD          VDD           VDD  sky130_fd_pr__pfet_01v8 w={wpcas} l={lpcas} ad={wpcas*0.29} as={wpcas*0.29} pd={2*(wpcas+0.29)} ps={2*(wpcas+0.29)}
XMPC_DUMMY2 VDD           VDD          VDD           VDD  sky130_fd_pr__pfet_01v8 w={wpcas} l={lpcas} ad={wpcas*0.29} as={wpcas*0.29} pd={2*(wpcas+0.29)} ps={2*(wpcas+0.29)}

* core pair, one to four
* About 4 uA a side. Wide units keep the pair near weak inversion, where
* I_C = n UT ln4 / R, so the untrimmed spread follows the resistor alone.
XMN_ONE     core_gate     core_gate    VSS           VSS  sky130_fd_pr__nfet_01v8 w={wcore} l={lcore} ad={wcore*0.29} as={wcore*0.29} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMN_FOUR1   right_drain   core_gate    resistor_top  VSS  sky130_fd_pr__nfet_01v8 w={wcore} l={lcore} ad={wcore*0.29} as={wcore*0.29} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMN_FOUR2   right_drain   core_gate    resistor_top  VSS  sky130_fd_pr__nfet_01v8 w={wcore} l={lcore} ad={wcore*0.29} as={wcore*0.29} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMN_FOUR3   right_drain   core_gate    resistor_top  VSS  sky130_fd_pr__nfet_01v8 w={wcore} l={lcore} ad={wcore*0.29} as={wcore*0.29} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMN_FOUR4   right_drain   core_gate    resistor_top  VSS  sky130_fd_pr__nfet_01v8 w={wcore} l={lcore} ad={wcore*0.29} as={wcore*0.29} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}

* core dummies, one at each end of the pair
XMN_DUMMY1  VSS           VSS          VSS           VSS  sky130_fd_pr__nfet_01v8 w={wcore} l={lcore} ad={wcore*0.29} as={wcore*0.29} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}
XMN_DUMMY2  VSS           VSS          VSS           VSS  sky130_fd_pr__nfet_01v8 w={wcore} l={lcore} ad={wcore*0.29} as={wcore*0.29} pd={2*(wcore+0.29)} ps={2*(wcore+0.29)}

* nmos cascode, two units
* Holds the four-unit drain still as VDD moves, to keep the supply
* sensitivity low. The one-unit diode needs none.
XMNC_RIGHT1 mirror_gate   bias_ncas    right_drain   VSS  sky130_fd_pr__nfet_01v8 w={wncas} l={lncas} ad={wncas*0.29} as={wncas*0.29} pd={2*(wncas+0.29)} ps={2*(wncas+0.29)}
XMNC_RIGHT2 mirror_gate   bias_ncas    right_drain   VSS  sky130_fd_pr__nfet_01v8 w={wncas} l={lncas} ad={wncas*0.29} as={wncas*0.29} pd={2*(wncas+0.29)} ps={2*(wncas+0.29)}

* degeneration resistor, four segments
XR_CORE1    resistor_top  resistor_1   VSS  sky130_fd_pr__res_high_po w={rwidth} l={rlength}
XR_CORE2    resistor_1    resistor_2   VSS  sky130_fd_pr__res_high_po w={rwidth} l={rlength}
XR_CORE3    resistor_2    resistor_3   VSS  sky130_fd_pr__res_high_po w={rwidth} l={rlength}
XR_CORE4    resistor_3    VSS          VSS  sky130_fd_pr__res_high_po w={rwidth} l={rlength}

* resistor dummies, one at each end
XR_DUMMY1   VSS           VSS          VSS  sky130_fd_pr__res_high_po w={rwidth} l={rlength}
XR_DUMMY2   VSS           VSS          VSS  sky130_fd_pr__res_high_po w={rwidth} l={rlength}

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------

* nmos cascode bias, about 0.5 uA
XMB_NFEED   bias_ncas     mirror_gate  VDD           VDD  sky130_fd_pr__pfet_01v8 w={wnfeed} l={lnfeed} ad={wnfeed*0.29} as={wnfeed*0.29} pd={2*(wnfeed+0.29)} ps={2*(wnfeed+0.29)}
XMB_NDIODE  bias_ncas     bias_ncas    VSS           VSS  sky130_fd_pr__nfet_01v8 w={wnbias} l={lnbias} ad={wnbias*0.29} as={wnbias*0.29} pd={2*(wnbias+0.29)} ps={2*(wnbias+0.29)}

* pmos cascode bias, about 0.5 uA
XMB_PFEED   bias_pcas     core_gate    VSS           VSS  sky130_fd_pr__nfet_01v8 w={wpfeed} l={lpfeed} ad={wpfeed*0.29} as={wpfeed*0.29} pd={2*(wpfeed+0.29)} ps={2*(wpfeed+0.29)}
XMB_PDIODE  bias_pcas     bias_pcas    VDD           VDD  sky130_fd_pr__pfet_01v8 w={wpbias} l={lpbias} ad={wpbias*0.29} as={wpbias*0.29} pd={2*(wpbias+0.29)} ps={2*(wpbias+0.29)}

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* pull-up stack
* 16 minimum pfets in series hold the standing current under 0.1 uA at
* the fast corner. A single one draws 0.85 uA, more than the sense can sink.
XMS_PULL01  pull_01       VSS          VDD           VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL02  pull_02       VSS          pull_01       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL03  pull_03       VSS          pull_02       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL04  pull_04       VSS          pull_03       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL05  pull_05       VSS          pull_04       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL06  pull_06       VSS          pull_05       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL07  pull_07       VSS          pull_06       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL08  pull_08       VSS          pull_07       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL09  pull_09       VSS          pull_08       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL10  pull_10       VSS          pull_09       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL11  pull_11       VSS          pull_10       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL12  pull_12       VSS          pull_11       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL13  pull_13       VSS          pull_12       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL14  pull_14       VSS          pull_13       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL15  pull_15       VSS          pull_14       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}
XMS_PULL16  start_kick    VSS          pull_15       VDD  sky130_fd_pr__pfet_01v8 w={wpull} l={lpull} ad={wpull*0.29} as={wpull*0.29} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)}

* ramp kick
* The stack needs tens of microseconds to charge its own gates, so this
* capacitor lifts start_kick during a fast supply ramp.
XCS_KICK    VDD           start_kick   sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* sense and kick
* The pmos cascode bias hangs off the core, so it is pulled down as well.
XMS_SENSE   start_kick    core_gate    VSS           VSS  sky130_fd_pr__nfet_01v8 w={wsense} l={lsense} ad={wsense*0.29} as={wsense*0.29} pd={2*(wsense+0.29)} ps={2*(wsense+0.29)}
XMS_MIRROR  mirror_gate   start_kick   VSS           VSS  sky130_fd_pr__nfet_01v8 w={wkick} l={lkick} ad={wkick*0.29} as={wkick*0.29} pd={2*(wkick+0.29)} ps={2*(wkick+0.29)}
XMS_PCAS    bias_pcas     start_kick   VSS           VSS  sky130_fd_pr__nfet_01v8 w={wkick} l={lkick} ad={wkick*0.29} as={wkick*0.29} pd={2*(wkick+0.29)} ps={2*(wkick+0.29)}

* ----------------------------------------------------------------------------
* Trim mirror
* ----------------------------------------------------------------------------
* I_REF = I_C x (54 + TRIM) / 28. The 54 fixed units hold the step at code
* 0 to 1/54 (1.85%), and the codes cover core currents from 0.82 to 1.30
* times the one that gives 10 uA at code 16.

* diode side
* Two cascode units at 4 uA match the five output units at 10 uA, so the
* unit drains sit at the same voltage on both sides.
XMD_CAS1    dac_gate      bias_ncas    dac_switch    VSS  sky130_fd_pr__nfet_01v8 w={wncas} l={lncas} ad={wncas*0.29} as={wncas*0.29} pd={2*(wncas+0.29)} ps={2*(wncas+0.29)}
XMD_CAS2    dac_gate      bias_ncas    dac_switch    VSS  sky130_fd_pr__nfet_01v8 w={wncas} l={lncas} ad={wncas*0.29} as={wncas*0.29} pd={2*(wncas+0.29)} ps={2*(wncas+0.29)}
XMD_SWITCH  dac_switch    VDD          dac_drain     VSS  sky130_fd_pr__nfet_01v8 w={wswi} l={lswi} ad={wswi*0.29} as={wswi*0.29} pd={2*(wswi+0.29)} ps={2*(wswi+0.29)}

* diode units, 28
XMD01       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD02       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD03       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD04       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD05       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD06       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD07       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD08       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD09       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD10       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD11       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD12       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD13       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD14       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD15       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD16       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD17       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD18       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD19       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD20       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD21       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD22       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD23       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD24       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD25       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD26       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD27       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMD28       dac_drain     dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}

* output cascode, five units
XMO_CAS1    IREF          bias_ncas    out_sum       VSS  sky130_fd_pr__nfet_01v8 w={wncas} l={lncas} ad={wncas*0.29} as={wncas*0.29} pd={2*(wncas+0.29)} ps={2*(wncas+0.29)}
XMO_CAS2    IREF          bias_ncas    out_sum       VSS  sky130_fd_pr__nfet_01v8 w={wncas} l={lncas} ad={wncas*0.29} as={wncas*0.29} pd={2*(wncas+0.29)} ps={2*(wncas+0.29)}
XMO_CAS3    IREF          bias_ncas    out_sum       VSS  sky130_fd_pr__nfet_01v8 w={wncas} l={lncas} ad={wncas*0.29} as={wncas*0.29} pd={2*(wncas+0.29)} ps={2*(wncas+0.29)}
XMO_CAS4    IREF          bias_ncas    out_sum       VSS  sky130_fd_pr__nfet_01v8 w={wncas} l={lncas} ad={wncas*0.29} as={wncas*0.29} pd={2*(wncas+0.29)} ps={2*(wncas+0.29)}
XMO_CAS5    IREF          bias_ncas    out_sum       VSS  sky130_fd_pr__nfet_01v8 w={wncas} l={lncas} ad={wncas*0.29} as={wncas*0.29} pd={2*(wncas+0.29)} ps={2*(wncas+0.29)}

* switches
* Switches sit in the drains, so their drop does not move the unit current.
XMO_FIXED   out_sum       VDD          fixed_drain   VSS  sky130_fd_pr__nfet_01v8 w={wswi} l={lswi} ad={wswi*0.29} as={wswi*0.29} pd={2*(wswi+0.29)} ps={2*(wswi+0.29)}
XMO_BIT0    out_sum       TRIM0        bit0_drain    VSS  sky130_fd_pr__nfet_01v8 w={wswi} l={lswi} ad={wswi*0.29} as={wswi*0.29} pd={2*(wswi+0.29)} ps={2*(wswi+0.29)}
XMO_BIT1    out_sum       TRIM1        bit1_drain    VSS  sky130_fd_pr__nfet_01v8 w={wswi} l={lswi} ad={wswi*0.29} as={wswi*0.29} pd={2*(wswi+0.29)} ps={2*(wswi+0.29)}
XMO_BIT2    out_sum       TRIM2        bit2_drain    VSS  sky130_fd_pr__nfet_01v8 w={wswi} l={lswi} ad={wswi*0.29} as={wswi*0.29} pd={2*(wswi+0.29)} ps={2*(wswi+0.29)}
XMO_BIT3    out_sum       TRIM3        bit3_drain    VSS  sky130_fd_pr__nfet_01v8 w={wswi} l={lswi} ad={wswi*0.29} as={wswi*0.29} pd={2*(wswi+0.29)} ps={2*(wswi+0.29)}
XMO_BIT4    out_sum       TRIM4        bit4_drain    VSS  sky130_fd_pr__nfet_01v8 w={wswi} l={lswi} ad={wswi*0.29} as={wswi*0.29} pd={2*(wswi+0.29)} ps={2*(wswi+0.29)}

* fixed units, 54
XMF01       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF02       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF03       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF04       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF05       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF06       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF07       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF08       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF09       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF10       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF11       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF12       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF13       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF14       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF15       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF16       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF17       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF18       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF19       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF20       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF21       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF22       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF23       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF24       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF25       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF26       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF27       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF28       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF29       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF30       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF31       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF32       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF33       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF34       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF35       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF36       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF37       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF38       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF39       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF40       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF41       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF42       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF43       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF44       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF45       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF46       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF47       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF48       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF49       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF50       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF51       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF52       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF53       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMF54       fixed_drain   dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}

* bit 0, 1 unit
XMB0_01     bit0_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}

* bit 1, 2 units
XMB1_01     bit1_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB1_02     bit1_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}

* bit 2, 4 units
XMB2_01     bit2_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB2_02     bit2_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB2_03     bit2_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB2_04     bit2_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}

* bit 3, 8 units
XMB3_01     bit3_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB3_02     bit3_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB3_03     bit3_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB3_04     bit3_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB3_05     bit3_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB3_06     bit3_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB3_07     bit3_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB3_08     bit3_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}

* bit 4, 16 units
XMB4_01     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_02     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_03     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_04     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_05     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_06     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_07     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_08     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_09     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_10     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_11     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_12     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_13     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_14     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_15     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMB4_16     bit4_drain    dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}

* dummies around the array and two fill units, 62
XMX01       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX02       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX03       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX04       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX05       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX06       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX07       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX08       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX09       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX10       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX11       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX12       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX13       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX14       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX15       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX16       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX17       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX18       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX19       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX20       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX21       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX22       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX23       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX24       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX25       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX26       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX27       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX28       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX29       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX30       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX31       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX32       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX33       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX34       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX35       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX36       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX37       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX38       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX39       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX40       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX41       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX42       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX43       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX44       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX45       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX46       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX47       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX48       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX49       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX50       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX51       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX52       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX53       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX54       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX55       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX56       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX57       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX58       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX59       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX60       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX61       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}
XMX62       VSS           dac_gate     VSS           VSS  sky130_fd_pr__nfet_01v8 w={wdac} l={ldac} ad={wdac*0.29} as={wdac*0.29} pd={2*(wdac+0.29)} ps={2*(wdac+0.29)}

.ends espyn_ref
