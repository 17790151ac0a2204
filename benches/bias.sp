bias start-up after pd falls and after a supply ramp
.include ../spice/bias.spice

* case a, pd falls at 2 us
vdd_a avdd_a 0 {vdd}
vpd_a pd_drive_a 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xdrive1_a pd_mid_a pd_drive_a avdd_a avdd_a sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrive2_a pd_mid_a pd_drive_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrive3_a pd_a pd_mid_a avdd_a avdd_a sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrive4_a pd_a pd_mid_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdut_a avdd_a 0 pd_a vbn_a vbnt_a vbp_a vbnc_a vbpc_a vref_a bias

* case a loads, gate areas as in main_amp and null_core; vbp has none outside bias
vload_n_a avdd_a load_n_a 0
xload_n_a load_n_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=150 l=2
vload_t_a avdd_a load_t_a 0
xload_t_a load_t_a vbnt_a 0 0 sky130_fd_pr__nfet_01v8 w=60 l=2
vstack_n_a avdd_a stack_n_a 0
xcasc_n_a stack_n_a vbnc_a sink_n_a 0 sky130_fd_pr__nfet_01v8 w=12 l=2
xsink_n_a sink_n_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2
vstack_p_a stack_p_a 0 0
xcasc_p_a stack_p_a vbpc_a source_p_a avdd_a sky130_fd_pr__pfet_01v8_lvt w=192 l=8
xsource_p_a source_p_a vbp_a avdd_a avdd_a sky130_fd_pr__pfet_01v8 w=48 l=4
rref_a vref_a store_a 10k
cref_a store_a 0 16p

* case b, pd low while the supply ramps over 10 us
vdd_b avdd_b 0 pwl(0 0 10u {vdd})
xdut_b avdd_b 0 0 vbn_b vbnt_b vbp_b vbnc_b vbpc_b vref_b bias

* case b loads, gate areas as in main_amp and null_core
vload_n_b avdd_b load_n_b 0
xload_n_b load_n_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=150 l=2
vload_t_b avdd_b load_t_b 0
xload_t_b load_t_b vbnt_b 0 0 sky130_fd_pr__nfet_01v8 w=60 l=2
vstack_n_b avdd_b stack_n_b 0
xcasc_n_b stack_n_b vbnc_b sink_n_b 0 sky130_fd_pr__nfet_01v8 w=12 l=2
xsink_n_b sink_n_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2
vstack_p_b stack_p_b 0 0
xcasc_p_b stack_p_b vbpc_b source_p_b avdd_b sky130_fd_pr__pfet_01v8_lvt w=192 l=8
xsource_p_b source_p_b vbp_b avdd_b avdd_b sky130_fd_pr__pfet_01v8 w=48 l=4
rref_b vref_b store_b 10k
cref_b store_b 0 16p

* gear integration, because the trapezoidal rule leaves the load currents ringing sample to sample after the pd edge
.option method=gear

.control
set num_threads=1
save vload_n_a#branch vload_t_a#branch vstack_n_a#branch vstack_p_a#branch
save vload_n_b#branch vload_t_b#branch vstack_n_b#branch vstack_p_b#branch
tran 5n 40u 0 5n

* case b is timed from the end of the ramp, so a bias that settles on the way up counts as 0
let event_a = 2u
let event_b = 10u
let startup = 0
let failures = 0

* settling of every load current
foreach case a b
  foreach load load_n load_t stack_n stack_p
    let current = v{$load}_{$case}#branch
    let final = 0
    meas tran final avg current from=36u to=40u
    if abs(final) lt 1e-7
      let failures = failures + 1
    else
      let error = abs(current/final - 1)
      let settle = -1
      meas tran settle when error=0.05 cross=last
      if settle lt 0
        let failures = failures + 1
      else
        let delay = settle - event_{$case}
        if delay gt startup
          let startup = delay
        end
      end
    end
  end
end

if failures gt 0
  echo a start-up measure failed
  quit 1
end
let startup_us = startup*1e6
echo startup_us = $&startup_us
.endc

.end
