* ----------------------------------------------------------------------------
* ramp_core.spice  self-compensating ramp generator
* ----------------------------------------------------------------------------

.subckt ramp_core VREF_INIT VREF_LAST VPRESET RAMP ramp_on ramp_on_b
+ ramp_rst ramp_rst_b p_track p_track_b q_track q_track_b p_ref p_ref_b
+ q_share q_share_b q_hold q_hold_b preset preset_b pbias vcasc AVDD AVSS

* integrator
XOA1 VREF_INIT sum RAMP pbias AVDD AVSS oa1

* ramp_rst across CR
* NMOS alone, since both ends sit at 0.4 V while it is closed; the dummy on
* sum takes back the charge that would otherwise offset the start level
XMN_RST  sum ramp_rst   RAMP AVSS sky130_fd_pr__nfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN_RSTD sum ramp_rst_b sum  AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* current sink
XSRC sum gate ramp_on ramp_on_b vcasc AVDD AVSS ramp_source

* error network
XNET RAMP VREF_LAST VPRESET P Q G gate p_track p_track_b q_track q_track_b
+ p_ref p_ref_b q_share q_share_b q_hold q_hold_b preset preset_b AVDD AVSS
+ error_network

* gate follower
XOA2 G gate gate pbias AVDD AVSS oa2

* ----------------------------------------------------------------------------
* Capacitor arrays, 10 x 10 um cap_mim_m3_1 units, bottom plate on the driven node
* ----------------------------------------------------------------------------

* CR, 24 units
* 5.0 pF takes 97.6 nA to a 1 V ramp in 1024 clocks
XCR001 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR002 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR003 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR004 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR005 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR006 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR007 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR008 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR009 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR010 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR011 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR012 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR013 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR014 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR015 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR016 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR017 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR018 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR019 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR020 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR021 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR022 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR023 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCR024 sum  RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* Cf, 4 units
* 0.83 pF, large against Q's 41 fF of switches and wiring (extracted), so
* that p_ref moves Q by 95 % of the end error
XCF001 Q    P    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCF002 Q    P    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCF003 Q    P    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCF004 Q    P    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* Cg, 93 units
* Cf/(Cf+Cg) = 4/97 sets the loop factor near 1 at 27 C, where gm/I of the
* sink is 24 /V
XCG001 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG002 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG003 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG004 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG005 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG006 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG007 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG008 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG009 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG010 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG011 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG012 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG013 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG014 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG015 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG016 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG017 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG018 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG019 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG020 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG021 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG022 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG023 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG024 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG025 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG026 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG027 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG028 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG029 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG030 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG031 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG032 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG033 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG034 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG035 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG036 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG037 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG038 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG039 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG040 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG041 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG042 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG043 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG044 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG045 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG046 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG047 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG048 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG049 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG050 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG051 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG052 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG053 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG054 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG055 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG056 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG057 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG058 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG059 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG060 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG061 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG062 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG063 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG064 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG065 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG066 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG067 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG068 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG069 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG070 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG071 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG072 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG073 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG074 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG075 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG076 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG077 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG078 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG079 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG080 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG081 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG082 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG083 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG084 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG085 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG086 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG087 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG088 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG089 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG090 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG091 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG092 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG093 G    AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

.ends ramp_core
