# ----------------------------------------------------------------------------
# activity_power.tcl
# Power of the routed logic from recorded switching
# ----------------------------------------------------------------------------
# openroad -exit -no_init activity_power.tcl, with the environment:
#   TIMING_RESULTS   the flow's results folder (6_final.odb, 6_final.spef)
#   TIMING_LIBERTY   the typical Liberty file, as timing.tcl's power
#   TIMING_SDC       the design's constraints
#   ACTIVITY_SCOPE   the routed netlist's instance in the VCD
#   ACTIVITY_WINDOWS pairs of a result name and a VCD of one window
# Each VCD annotates every pin of the netlist with its own toggle rate and
# duty; report_power then takes no propagated activity. For each window the
# script prints NAME_uw, the shares of the registers and the clock tree in
# NAME_register_percent and NAME_clock_percent, and NAME_annotated_pins,
# beside netlist_pins, the signal pins of the cells and the port bits. A
# missing VCD or a window that leaves a pin unannotated stops the script.

set results $::env(TIMING_RESULTS)

# Design
read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Signal pins of the netlist
# The netlist is flat, so every cell pin is a top-level pin.
set netlist_pins [expr {[llength [get_pins *]] + [llength [all_inputs]] + [llength [all_outputs]]}]
puts "netlist_pins = $netlist_pins"

foreach {name vcd} $::env(ACTIVITY_WINDOWS) {
  if { ![file isfile $vcd] || [file size $vcd] == 0 } {
    puts stderr "activity_power: no VCD $vcd"
    exit 1
  }

  # Annotation
  # read_vcd reports its count of annotated pins and returns nothing, so
  # the report is read back.
  sta::redirect_string_begin
  read_vcd -scope $::env(ACTIVITY_SCOPE) $vcd
  set message [sta::redirect_string_end]
  puts -nonewline $message
  if { ![regexp {Annotated ([0-9]+) pin activities} $message -> annotated] } {
    puts stderr "activity_power: read_vcd reported no annotation for $vcd"
    exit 1
  }
  if { $annotated < $netlist_pins } {
    puts stderr "activity_power: $vcd annotates $annotated of $netlist_pins pins"
    exit 1
  }
  report_activity_annotation

  # Power at typical
  # design_power gives internal, switching, leakage and total power for the
  # whole design, then the sequential, combinational and clock groups.
  report_power
  array set no_keys {}
  set powers [sta::design_power [sta::parse_scene no_keys]]
  set total [lindex $powers 3]
  if { $total <= 0.0 } {
    puts stderr "activity_power: no power from $vcd"
    exit 1
  }
  puts [format "${name}_uw = %.4f" [expr {$total * 1e6}]]
  puts [format "${name}_register_percent = %.1f" [expr {100.0 * [lindex $powers 7] / $total}]]
  puts [format "${name}_clock_percent = %.1f" [expr {100.0 * [lindex $powers 15] / $total}]]
  puts "${name}_annotated_pins = $annotated"
}
