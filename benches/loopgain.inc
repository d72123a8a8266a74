* loopgain: return ratio of a two-node loop from two current injections
* (included by benches/stability.sp; tested by tests/test_loopgain.py).
* FG and OUT are the loop's two nodes; a unit AC current into FG (run 1) and
* into OUT (run 2) gives the 2x2 impedance matrix
*   z11 = v(fg)/i_fg, z21 = v(out)/i_fg, z12 = v(fg)/i_out, z22 = v(out)/i_out.
* Its reciprocal part is the passive feedback from OUT to FG (the reset switch
* and every overlap and junction between the two nodes), its non-reciprocal
* part the inverter's transconductance; the loads of both nodes stay where
* they are. The return ratio of that transconductance, which is the loop's
* gain broken at FG with both sides loaded as in the circuit, is
*   T = z12 (z12 - z21) / (z11 z22 - z12^2)
* (from Y = Z^-1: T = gm Yf / (Y1 Y2 + Yf (Y1 + Y2)) with Yf = -y12,
* Y1 = y11 + y12, Y2 = y22 + y12, gm = y21 - y12).
.control
define loopgain(z11, z21, z12, z22) z12*(z12 - z21)/(z11*z22 - z12*z12)
.endc
