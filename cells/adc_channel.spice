* ----------------------------------------------------------------------------
* adc_channel.spice  ramp ADC column channel
* ----------------------------------------------------------------------------

.subckt adc_channel VIN VREF_INIT VREF_LAST VPRESET IBIAS COMP
+ ramp_on ramp_rst p_track q_track p_ref q_share q_hold preset
+ az1 az2 sample hold_ref sel_init sel_last comp_en
+ AVDD AVSS DVDD DVSS

* bias, IBIAS into the NMOS diode
XBIAS IBIAS pbias vcasc vcmp AVDD AVSS bias

* phase drivers
XD_RAMP_ON  ramp_on  ramp_on_t  ramp_on_c  DVDD DVSS phase_driver
XD_RAMP_RST ramp_rst ramp_rst_t ramp_rst_c DVDD DVSS phase_driver
XD_P_TRACK  p_track  p_track_t  p_track_c  DVDD DVSS phase_driver
XD_Q_TRACK  q_track  q_track_t  q_track_c  DVDD DVSS phase_driver
XD_P_REF    p_ref    p_ref_t    p_ref_c    DVDD DVSS phase_driver
XD_Q_SHARE  q_share  q_share_t  q_share_c  DVDD DVSS phase_driver
XD_Q_HOLD   q_hold   q_hold_t   q_hold_c   DVDD DVSS phase_driver
XD_PRESET   preset   preset_t   preset_c   DVDD DVSS phase_driver
XD_AZ1      az1      az1_t      az1_c      DVDD DVSS phase_driver
XD_AZ2      az2      az2_t      az2_c      DVDD DVSS phase_driver
XD_SAMPLE   sample   sample_t   sample_c   DVDD DVSS phase_driver
XD_HOLD_REF hold_ref hold_ref_t hold_ref_c DVDD DVSS phase_driver
XD_SEL_INIT sel_init sel_init_t sel_init_c DVDD DVSS phase_driver
XD_SEL_LAST sel_last sel_last_t sel_last_c DVDD DVSS phase_driver
XD_COMP_EN  comp_en  comp_en_t  comp_en_c  DVDD DVSS phase_driver

* ramp generator
XCORE VREF_INIT VREF_LAST VPRESET RAMP ramp_on_t ramp_on_c
+ ramp_rst_t ramp_rst_c p_track_t p_track_c q_track_t q_track_c p_ref_t p_ref_c
+ q_share_t q_share_c q_hold_t q_hold_c preset_t preset_c pbias vcasc AVDD AVSS
+ ramp_core

* comparator, stage 1's gate joined to the switch side of X
XCMP VIN VREF_INIT VREF_LAST RAMP COMP x x sample_t sample_c hold_ref_t hold_ref_c
+ sel_init_t sel_init_c sel_last_t sel_last_c az1_t az1_c az2_t az2_c
+ comp_en_t comp_en_c pbias IBIAS vcmp AVDD AVSS comparator

* wire load estimates between the blocks
Cw_ramp   RAMP      AVSS 50f
Cw_init   VREF_INIT AVSS 50f
Cw_last   VREF_LAST AVSS 30f
Cw_pbias  pbias     AVSS 40f
Cw_comp   COMP      AVSS 10f

.ends adc_channel
