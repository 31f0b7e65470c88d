# Reads the Liberty file named by LIBERTY and prints how many cells it holds.
read_liberty $::env(LIBERTY)
puts [llength [get_lib_cells */*]]
