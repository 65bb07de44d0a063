current_design locfa_encoder

# encoder clock
# ckd falls in 0.08 to 0.10 ns (20 to 80%) from the clock block into 100 fF.
create_clock -name ckd -period 2.0 -waveform {0 1.0} [get_ports ckd]
set_input_transition 0.1 [get_ports ckd]

# Before the tree is built the clock is ideal, and every capture of t would
# fail by the missing insertion delay. Stand in an estimate of the tree until then.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks ckd]
} else {
  set_clock_latency 0.3 [get_clocks ckd]
}

# jitter and duty-cycle error of the bench clock
set_clock_uncertainty 0.02 [get_clocks ckd]

# 5% on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# thermometer inputs
# The hold latches hold t from the falling ck edge to the next rising edge, and
# the falling ckd edge follows the falling ck edge by 0.12 to 0.21 ns (clock
# block, ff_hot to ss_cold, 100 fF on ckd). Taken as 0.1 to 0.25 ns, t settles
# 1.9 ns after the previous capture edge at the latest and changes 0.75 ns after
# the capture edge at the earliest. Delays are given at the pins, so the ports
# have edge rates (taken as 0.1 ns) and no driving cells.
set thermometer [get_ports {t[*]}]
set_input_delay -clock ckd -clock_fall -max 1.9 $thermometer
set_input_delay -clock ckd -clock_fall -min 0.75 $thermometer
set_input_transition 0.1 $thermometer

# asynchronous clear
# pd comes from the power-down conditioner at any time, so its release is not
# timed against a clock edge. A register that leaves the clear one edge late is
# the synchroniser's first stage, holds its cleared value anyway, or is ignored
# until data_valid rises. The release must still reach every register within
# one cycle, so that the wake counter leaves the clear before the synchroniser's
# second stage rises. The input delay of 0 only gives that bound its start.
set_input_delay -clock ckd -clock_fall 0 [get_ports pd]
set_input_transition 0.1 [get_ports pd]
set_false_path -hold -from [get_ports pd]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports pd]

# registered outputs
# The receiving logic reads the outputs on the next falling ckd edge, as the
# converter benches do. Its setup and wiring are taken as 0.4 ns and its hold
# as 0.1 ns.
set outputs [get_ports {code[*] unr ovr data_valid}]
set_output_delay -clock ckd -clock_fall -max 0.4 $outputs
set_output_delay -clock ckd -clock_fall -min -0.1 $outputs
set_load 0.020 $outputs
