* ==============================================================================
* loopgain: return ratio from two current injections
* ==============================================================================
* T = z12 (z12 - z21) / (z11 z22 - z12^2)
.control
define loopgain(z11, z21, z12, z22) z12*(z12 - z21)/(z11*z22 - z12*z12)
.endc
