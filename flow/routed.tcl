foreach name {FLOW_ODB FLOW_REPORT FLOW_VERILOG} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

read_db $::env(FLOW_ODB)

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
set stream [open $::env(FLOW_REPORT) w]
puts $stream "unrouted_nets = $unrouted"
close $stream

# GATE NETLIST WITH SUPPLIES
write_verilog -include_pwr_gnd $::env(FLOW_VERILOG)
