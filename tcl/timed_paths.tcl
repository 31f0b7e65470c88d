# src/check/paths.rs runs this with `sta -no_init -no_splash -exit` and passes the path
# and its figures in the environment, since sta takes no script arguments.
set liberty $env(TIMED_PATHS_LIBERTY)
set netlist $env(TIMED_PATHS_NETLIST)
set design $env(TIMED_PATHS_DESIGN)
set c2p_transition $env(TIMED_PATHS_C2P_TRANSITION)
set board_load $env(TIMED_PATHS_BOARD_LOAD)
set p2c_load $env(TIMED_PATHS_P2C_LOAD)

# OpenSTA leaves out a path that leaves an instance by a bidirectional pin and comes back
# into it, which is c2p to pad to p2c of one sg13g2_IOPadInOut30mA.
set sta_internal_bidirect_instance_paths_enabled 1

read_liberty $liberty
read_verilog $netlist
link_design $design
check_setup -loops

set_input_transition $c2p_transition [get_ports c2p]
set_load $board_load [get_nets board]
set_load $p2c_load [get_ports p2c]

foreach edge {rise fall} {
  puts "timed path from c2p $edge"
  report_checks -unconstrained -${edge}_from [get_ports c2p] -to [get_ports p2c] \
    -fields {cap slew input_pins} -digits 6
}
