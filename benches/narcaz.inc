* whole circuit: analog top level and the sequencer, co-simulated in Icarus
.subckt narcaz AVDD AVSS DVDD DVSS INP INN OUT CLK PD READY
xanalog AVDD AVSS INP INN OUT ph1 ph2 clear hold PD narcaz_analog

* logic inputs
* one threshold at mid-supply, because a band between two thresholds makes each edge pass
* through the unknown state, and Icarus then sees two rising edges for one
alogic_in [PD CLK] [pd_d clk_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

asequencer [pd_d clk_d] [ready_d hold_d clear_d ph2_d ph1_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/narcaz_cosim.vvp"]

alogic_out [ready_d hold_d clear_d ph2_d ph1_d] [ready_r hold_r clear_r ph2_r ph1_r] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* output buffers of the sequencer
xbuf_ph1 ph1_r DVSS DVSS DVDD DVDD ph1 sky130_fd_sc_hd__buf_2
xbuf_ph2 ph2_r DVSS DVSS DVDD DVDD ph2 sky130_fd_sc_hd__buf_2
xbuf_clear clear_r DVSS DVSS DVDD DVDD clear sky130_fd_sc_hd__buf_2
xbuf_hold hold_r DVSS DVSS DVDD DVDD hold sky130_fd_sc_hd__buf_2
xbuf_ready ready_r DVSS DVSS DVDD DVDD READY sky130_fd_sc_hd__buf_2

* wire estimates
cw_ph1 ph1 DVSS 20f
cw_ph2 ph2 DVSS 20f
cw_clear clear DVSS 20f
cw_hold hold DVSS 20f
.ends narcaz
