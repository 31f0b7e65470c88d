# src/check/paths.rs runs this with `sta -no_init -no_splash -exit` and passes the path
# and its figures in the environment, since sta takes no script arguments.
set liberty $env(TIMED_PATHS_LIBERTY)
set stdcell_liberty $env(TIMED_PATHS_STDCELL_LIBERTY)
set netlist $env(TIMED_PATHS_NETLIST)
set design $env(TIMED_PATHS_DESIGN)
set input $env(TIMED_PATHS_INPUT)
set input_transition $env(TIMED_PATHS_INPUT_TRANSITION)
set board_load $env(TIMED_PATHS_BOARD_LOAD)
set output $env(TIMED_PATHS_OUTPUT)
set output_load $env(TIMED_PATHS_OUTPUT_LOAD)
set held_high $env(TIMED_PATHS_HELD_HIGH)

# OpenSTA leaves out a path that leaves an instance by a bidirectional pin and comes back
# into it, which is c2p to pad to p2c of one sg13g2_IOPadInOut30mA.
set sta_internal_bidirect_instance_paths_enabled 1

# OpenSTA reads a port's transition at the slew thresholds of the first library it reads.
# We read ours first, since the decks take the input ramp from those thresholds.
read_liberty $liberty
if {$stdcell_liberty ne ""} {
  read_liberty $stdcell_liberty
}
read_verilog $netlist
link_design $design
check_setup -loops

foreach port $held_high {
  set_case_analysis 1 [get_ports $port]
}
set_input_transition $input_transition [get_ports $input]
set_load $board_load [get_nets board]
set_load $output_load [get_ports $output]

# The late arrival of setup checks, then the early arrival of hold checks
foreach delay {max min} {
  foreach edge {rise fall} {
    puts "timed path from $input $edge $delay"
    report_checks -unconstrained -path_delay $delay -${edge}_from [get_ports $input] \
      -to [get_ports $output] -fields {cap slew input_pins} -digits 6
  }
}
