# src/check/agreement.rs runs this with `sta -no_init -no_splash -exit` and passes the
# files and arcs in the environment, since sta takes no script arguments.
set liberty $env(ARC_AGREEMENT_LIBERTY)
set netlist $env(ARC_AGREEMENT_NETLIST)
set stated $env(ARC_AGREEMENT_STATED)
set sdf $env(ARC_AGREEMENT_SDF)
set arcs $env(ARC_AGREEMENT_ARCS)

read_liberty $liberty
read_verilog $netlist
link_design top

# Stated transitions and loads
# Each line names an instance pin, and the figure goes on the top-level port of its net.
set file [open $stated]
foreach line [split [read $file] "\n"] {
  set line [string trim $line]
  if {$line eq "" || [string index $line 0] eq "#"} {
    continue
  }
  lassign $line instance pin kind value
  set port [get_ports [get_full_name [get_nets -of_objects [get_pins $instance/$pin]]]]
  switch $kind {
    transition { set_input_transition $value $port }
    load { set_load $value $port }
  }
}
close $file

proc report_arcs {pass} {
  global arcs
  foreach arc $arcs {
    lassign [split $arc /] instance input output
    puts "arc $pass $instance $input $output"
    report_dcalc -from [get_pins $instance/$input] -to [get_pins $instance/$output] -digits 6
  }
}

report_arcs liberty
read_sdf $sdf
report_arcs annotated
