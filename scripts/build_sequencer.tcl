# Sequencer netlists: Yosys synthesis, then the SPICE and co-simulation outputs

foreach tool {yosys iverilog} {
  if {[auto_execok $tool] eq ""} {
    puts stderr "build_sequencer: $tool not found on PATH"
    exit 1
  }
}

if {[catch {exec yosys -q -c scripts/synth_sequencer.tcl >@ stdout 2>@ stderr}]} {
  puts stderr "build_sequencer: synthesis failed"
  exit 1
}

foreach name {danpong_sequencer.v danpong_sequencer.spice danpong_sequencer_phases.spice
              danpong_sequencer_state.vvp} {
  if {![file exists build/sequencer/$name]} {
    puts stderr "build_sequencer: build/sequencer/$name was not written"
    exit 1
  }
}
