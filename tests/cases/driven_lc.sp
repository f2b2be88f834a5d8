* driven_lc: seven equal parallel RLC tanks (2.14 GHz, Q 20), each driven by a 1 mA sine current at
* its own tone, for tools/integration_check.py, which fills in the integration method and the step
* (@METHOD@, @STEP@) and the tones (@F1@ .. @F7@) and fits the tanks' resonance to the amplitudes.
* Ideal L, C and R: this deck tests the simulator's integration, not a circuit.
.param f0 = 2.14e9
.param c0 = 2p
.param l0 = {1/((2*3.14159265358979*f0)**2*c0)}
.param r0 = {20/(2*3.14159265358979*f0*c0)}
L1 a1 0 {l0}
C1 a1 0 {c0}
R1 a1 0 {r0}
I1 0 a1 sin(0 1m @F1@)
L2 a2 0 {l0}
C2 a2 0 {c0}
R2 a2 0 {r0}
I2 0 a2 sin(0 1m @F2@)
L3 a3 0 {l0}
C3 a3 0 {c0}
R3 a3 0 {r0}
I3 0 a3 sin(0 1m @F3@)
L4 a4 0 {l0}
C4 a4 0 {c0}
R4 a4 0 {r0}
I4 0 a4 sin(0 1m @F4@)
L5 a5 0 {l0}
C5 a5 0 {c0}
R5 a5 0 {r0}
I5 0 a5 sin(0 1m @F5@)
L6 a6 0 {l0}
C6 a6 0 {c0}
R6 a6 0 {r0}
I6 0 a6 sin(0 1m @F6@)
L7 a7 0 {l0}
C7 a7 0 {c0}
R7 a7 0 {r0}
I7 0 a7 sin(0 1m @F7@)
.options method=@METHOD@
.control
set num_threads=1
tran @STEP@ 40n 0 @STEP@
wrdata driven.txt v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7)
.endc
.end
