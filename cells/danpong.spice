* danpong top level: analog core and sequencer
.include danpong_half.spice
.include danpong_core.spice
.include ../build/sequencer/danpong_sequencer.spice

.subckt danpong INP INN OUT IREF CLK PD READY VDD VCORE VSS
XCORE INP INN OUT IREF PH1 PH2 PH3 PH4 REL EN CORE_RST VDD VCORE VSS danpong_core
XSEQ CLK PD CORE_RST PH1 PH2 PH3 PH4 REL READY EN VCORE VSS danpong_sequencer
.ends danpong
