* adc.sp  whole channel with its logic: adaptation, DC codes, test codes, power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/oa1.spice
.include cells/ramp_source.spice
.include cells/error_network.spice
.include cells/oa2.spice
.include cells/ramp_core.spice
.include cells/comparator.spice
.include cells/phase_driver.spice
.include cells/adc_channel.spice

* ----------------------------------------------------------------------------
* Timing, counts of a 20 MHz clock; t0 puts count c of period n at t0+(n*1124+c)*T
* ----------------------------------------------------------------------------

.param T=50n period=1124 lsb={1/1024}
.param reset_low=4u
.param t0={reset_low+3*T-1074*T}
.param vpreset=0.335 vref_init=0.4 vref_last=1.4

* inputs of conversions 17 to 21, mid-code, sampled at count 1114 of the period before
.param code17=51 code18=300 code19=512 code20=750 code21=972
.param vin_adapt={vref_init+512.5*lsb}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

Vavdd   avdd     0 {vdd}
Vdvdd   dvdd     0 {vdd}
Iibias  avdd     ibias 1u
Vinit   init_src 0 {vref_init}
Vlast   last_src 0 {vref_last}
Vpreset pre_src  0 {vpreset}
Rinit   init_src vref_init 1k
Rlast   last_src vref_last 1k
Rpreset pre_src  vpreset   10k

* column input through its source impedance, changed during the ramp before
* its sampling period
.func tc(n,c) {t0+(n*period+c)*T}
Vvin vin_src 0 PWL(0 {vin_adapt}
+ {tc(16,600)} {vin_adapt} {tc(16,600)+100n} {vref_init+(code17+0.5)*lsb}
+ {tc(17,600)} {vref_init+(code17+0.5)*lsb} {tc(17,600)+100n} {vref_init+(code18+0.5)*lsb}
+ {tc(18,600)} {vref_init+(code18+0.5)*lsb} {tc(18,600)+100n} {vref_init+(code19+0.5)*lsb}
+ {tc(19,600)} {vref_init+(code19+0.5)*lsb} {tc(19,600)+100n} {vref_init+(code20+0.5)*lsb}
+ {tc(20,600)} {vref_init+(code20+0.5)*lsb} {tc(20,600)+100n} {vref_init+(code21+0.5)*lsb})
Rvin vin_src vin 1k
Cvin vin 0 100f

* ----------------------------------------------------------------------------
* Clock, reset and test inputs with real edges, into the logic
* ----------------------------------------------------------------------------

Vclk  clk_src  0 PULSE(0 {vdd} {T/2} 2n 2n {T/2-2n} {T})
Vrst  rst_src  0 PWL(0 0 {reset_low} 0 {reset_low+2n} {vdd})
Vtest test_src 0 PWL(0 0 {tc(21,600)} 0 {tc(21,600)+2n} {vdd})
* The clock node carries no capacitor. The logic's bridge input has none, and
* 5 fF behind 100 Ohm forced sub-picosecond steps and a tenth of the steps
* rejected at every edge (129,000 against 84,000 time points in 4 periods).
Rclk  clk_src  clk  100
Rrst  rst_src  rst_n 100
Rtest test_src test 100
Crst  rst_n 0 5f
Ctest test  0 5f

* one threshold: a band between in_low and in_high clocks the logic twice
.model to_logic adc_bridge(in_low=0.9 in_high=0.9)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctrl.vvp"]

Ain [clk rst_n test comp] [d_clk d_rst_n d_test d_comp] to_logic
Actrl [d_clk d_rst_n d_test d_comp]
+ [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_test_last
+  d_ramp_on d_ramp_rst d_p_track d_q_track d_p_ref d_q_share d_q_hold d_preset
+  d_az1 d_az2 d_sample d_hold_ref d_sel_init d_sel_last d_comp_en] ctrl
Aout [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_test_last
+  d_ramp_on d_ramp_rst d_p_track d_q_track d_p_ref d_q_share d_q_hold d_preset
+  d_az1 d_az2 d_sample d_hold_ref d_sel_init d_sel_last d_comp_en]
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid test_last
+  l_ramp_on l_ramp_rst l_p_track l_q_track l_p_ref l_q_share l_q_hold l_preset
+  l_az1 l_az2 l_sample l_hold_ref l_sel_init l_sel_last l_comp_en] to_analog

* logic output impedance into the channel's phase drivers
.subckt logic_out from to
Rout from to 1k
.ends logic_out
XL1  l_ramp_on  ramp_on  logic_out
XL2  l_ramp_rst ramp_rst logic_out
XL3  l_p_track  p_track  logic_out
XL4  l_q_track  q_track  logic_out
XL5  l_p_ref    p_ref    logic_out
XL6  l_q_share  q_share  logic_out
XL7  l_q_hold   q_hold   logic_out
XL8  l_preset   preset   logic_out
XL9  l_az1      az1      logic_out
XL10 l_az2      az2      logic_out
XL11 l_sample   sample   logic_out
XL12 l_hold_ref hold_ref logic_out
XL13 l_sel_init sel_init logic_out
XL14 l_sel_last sel_last logic_out
XL15 l_comp_en  comp_en  logic_out

* ----------------------------------------------------------------------------
* Channel under test; COMP loads the logic's input bridge and a pin
* ----------------------------------------------------------------------------

XADC vin vref_init vref_last vpreset ibias comp
+ ramp_on ramp_rst p_track q_track p_ref q_share q_hold preset
+ az1 az2 sample hold_ref sel_init sel_last comp_en
+ avdd 0 dvdd 0 adc_channel

* code as one number, for the measures
Bcode code 0 V=512*u(V(c9)-0.9)+256*u(V(c8)-0.9)+128*u(V(c7)-0.9)+64*u(V(c6)-0.9)
+ +32*u(V(c5)-0.9)+16*u(V(c4)-0.9)+8*u(V(c3)-0.9)+4*u(V(c2)-0.9)+2*u(V(c1)-0.9)+u(V(c0)-0.9)
Rcode code 0 1meg

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.param tend={tc(23,1080)}
.csparam t0={t0}
.csparam tend={tend}
.csparam vdd={vdd}

.control
set num_threads=1
save v(code) v(valid) v(test_last) v(vin) v(vref_init) v(vref_last) v(xadc.ramp) i(vavdd)
tran 20n $&tend 0 100n

* code of each conversion after its valid pulse, the input it sampled and
* the held end of its ramp
let tick = 50n
let n = 1
while n <= 23
  let tv = t0 + (n*1124 + 1078)*tick
  meas tran code$&n find v(code) at=$&tv
  let th = t0 + (n*1124 + 1070)*tick
  meas tran rampend$&n find v(xadc.ramp) at=$&th
  meas tran test_last$&n find v(test_last) at=$&tv
  let ts = t0 + ((n - 1)*1124 + 1114)*tick
  meas tran vin$&n find v(vin) at=$&ts
  let n = n + 1
end
let tv = t0 + (21*1124 + 1074.5)*tick
meas tran valid21 find v(valid) at=$&tv
let tv = t0 + (21*1124 + 600)*tick
meas tran vref_init_v find v(vref_init) at=$&tv
meas tran vref_last_v find v(vref_last) at=$&tv

* supply current over four whole conversions
let tp1 = t0 + (17*1124)*tick
let tp2 = t0 + (21*1124)*tick
meas tran iavdd avg i(vavdd) from=$&tp1 to=$&tp2
let vdd_v = vdd
print vdd_v
.endc
.end
