* comparator_lag.sp  comparator trip delay against ramp overdrive
.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Timing, counts of the conversion clock
* ----------------------------------------------------------------------------
* The run starts at count 1073 with both auto-zero switches already closed,
* so the operating point is defined. Two periods follow, and only the second,
* whose auto-zero starts from a real conversion, is measured. Count c of that
* period falls at (1175 + c)*T.

.param T=@CLOCK@ edge=2n
.param vref_init=@VREF_INIT@ vref_last=@VREF_LAST@

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

Vaz1_s      az1_s      0 PWL(0 {vdd} {41*T} {vdd} {41*T+edge} 0
+                            {1125*T} 0 {1125*T+edge} {vdd} {1165*T} {vdd} {1165*T+edge} 0)
Vaz1_b_s    az1_b_s    0 PWL(0 0 {41*T} 0 {41*T+edge} {vdd} {1125*T} {vdd} {1125*T+edge} 0
+                            {1165*T} 0 {1165*T+edge} {vdd})
Vaz2_s      az2_s      0 PWL(0 {vdd} {42*T} {vdd} {42*T+edge} 0
+                            {1125*T} 0 {1125*T+edge} {vdd} {1166*T} {vdd} {1166*T+edge} 0)
Vaz2_b_s    az2_b_s    0 PWL(0 0 {42*T} 0 {42*T+edge} {vdd} {1125*T} {vdd} {1125*T+edge} 0
+                            {1166*T} 0 {1166*T+edge} {vdd})
Vsample_s   sample_s   0 PWL(0 0 {2*T} 0 {2*T+edge} {vdd} {43*T} {vdd} {43*T+edge} 0
+                            {1126*T} 0 {1126*T+edge} {vdd} {1167*T} {vdd} {1167*T+edge} 0)
Vsample_b_s sample_b_s 0 PWL(0 {vdd} {2*T} {vdd} {2*T+edge} 0 {43*T} 0 {43*T+edge} {vdd}
+                            {1126*T} {vdd} {1126*T+edge} 0 {1167*T} 0 {1167*T+edge} {vdd})
Vhold_s     hold_s     0 PWL(0 {vdd} {1*T} {vdd} {1*T+edge} 0 {44*T} 0 {44*T+edge} {vdd}
+                            {1125*T} {vdd} {1125*T+edge} 0 {1168*T} 0 {1168*T+edge} {vdd})
Vhold_b_s   hold_b_s   0 PWL(0 0 {1*T} 0 {1*T+edge} {vdd} {44*T} {vdd} {44*T+edge} 0
+                            {1125*T} 0 {1125*T+edge} {vdd} {1168*T} {vdd} {1168*T+edge} 0)
Ven_s       en_s       0 PWL(0 0 {51*T} 0 {51*T+edge} {vdd} {1125*T} {vdd} {1125*T+edge} 0
+                            {1175*T} 0 {1175*T+edge} {vdd})
Ven_b_s     en_b_s     0 PWL(0 {vdd} {51*T} {vdd} {51*T+edge} 0
+                            {1125*T} 0 {1125*T+edge} {vdd} {1175*T} {vdd} {1175*T+edge} 0)
Voff_s      off_s      0 0
Von_s       on_s       0 {vdd}

Raz1        az1_s      az1      100
Raz1_b      az1_b_s    az1_b    100
Raz2        az2_s      az2      100
Raz2_b      az2_b_s    az2_b    100
Rsample     sample_s   sample   100
Rsample_b   sample_b_s sample_b 100
Rhold       hold_s     hold     100
Rhold_b     hold_b_s   hold_b   100
Ren         en_s       en       100
Ren_b       en_b_s     en_b     100
Roff        off_s      off      100
Ron         on_s       on       100

* ----------------------------------------------------------------------------
* Ramp of the corner
* ----------------------------------------------------------------------------
* The transistor ramp from count -40 to 1073 is played in both periods. It
* falls from its held end to its start level over counts 1074 to 1076, while
* both auto-zero switches are closed.

Vramp_s     ramp_s     0 PWL(
@RAMP@
+ )

* ----------------------------------------------------------------------------
* Comparator slices, each with its own bias, sources and load
* ----------------------------------------------------------------------------

Vavdd       avdd       0 {vdd}
Vinit_s     init_s     0 {vref_init}
Vlast_s     last_s     0 {vref_last}

.subckt slice vin_s ramp_s init_s last_s comp sample sample_b hold hold_b
+ az1 az1_b az2 az2_b en en_b on off avdd
Iibias avdd    nbias 1u
XBIAS  nbias pbias vcasc vcmp avdd 0 bias
Rvin   vin_s   vin       1k
Rinit  init_s  vref_init 1k
Rlast  last_s  vref_last 1k
Rramp  ramp_s  ramp      2k
* test-mode selects held open, stage 1's gate joined to X
XCMP vin vref_init vref_last ramp comp x x sample sample_b hold hold_b off on off on
+    az1 az1_b az2 az2_b en en_b pbias nbias vcmp avdd 0 comparator
Cload  comp    0 10f
.ends slice

@SLICES@

* ----------------------------------------------------------------------------
* Waveforms for model/comparator.py
* ----------------------------------------------------------------------------
* The step is held to 10 ns, so a trip is resolved anywhere on the ramp.

.control
set num_threads=1
save v(ramp_s) @VECTORS@
tran 1n @STOP@ 0 10n
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(ramp_s) @VECTORS@
.endc
.end
