* ==============================================================================
* lockstrap_macro: the macro, core and routed sequencer
* ==============================================================================
.include ls_core.spice
* sequencer as routed by the flow, written by make
.include ../build/ls_seq_routed.spice

.subckt lockstrap VDD VSS PA PB CLK RST_N START SGN MAG2 MAG1 MAG0 VALID
xseq  CLK RST_N START en  rel smp az ev lat VALID           VDD VSS ls_seq
xcore PA  PB    en    rel smp az  ev lat SGN MAG2 MAG1 MAG0 VDD VSS ls_core
.ends lockstrap
