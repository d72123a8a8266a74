* lockstrap: configuration-pin decoder, analog core and sequencer (hand-written)
* lockstrap architecture, section 4. The sequencer is the Yosys netlist of
* rtl/ls_seq.sv in sky130_fd_sc_hd cells, written by `make` to
* build/ls_seq.spice, so every whole-circuit bench runs the logic as transistors.
*
* VDD VSS   supply, 1.62..1.98 V
* PA PB     strap pins (ground, mid-supply 0.48..0.52 VDD, or supply)
* CLK       bench clock, 20 MHz
* RST_N     asynchronous reset, active low
* START     a rising edge starts one decode; edges during a decode are ignored
* SGN MAG2 MAG1 MAG0  the code, sign-magnitude of v = 3A + B, held after power-down
* VALID     high once the code is latched and the decoder is powered down;
*           cleared at once by an accepted START edge
.include ls_core.spice
.include ../build/ls_seq.spice
.subckt lockstrap VDD VSS PA PB CLK RST_N START SGN MAG2 MAG1 MAG0 VALID
xseq CLK RST_N START en rel smp az ev lat VALID VDD VSS ls_seq
xcore PA PB en rel smp az ev lat SGN MAG2 MAG1 MAG0 VDD VSS ls_core
.ends lockstrap
