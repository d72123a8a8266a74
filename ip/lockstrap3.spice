* ==============================================================================
* lockstrap3: three-pin configuration decoder, core and sequencer
* ==============================================================================
.include ls_core3.spice
* sequencer as kit cells, written by make
.include ../build/ls_seq.spice

.subckt lockstrap3 VDD VSS PA PB PC CLK RST_N START SGN MAG3 MAG2 MAG1 MAG0 VALID
xseq  CLK RST_N START en  rel smp az ev lat VALID                VDD VSS ls_seq
xcore PA  PB    PC    en  rel smp az ev lat SGN MAG3 MAG2 MAG1 MAG0 VDD VSS ls_core3
.ends lockstrap3
