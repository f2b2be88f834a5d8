* ring_lc: a parallel RLC at 2.14 GHz (Q 20) ringing down from 1 V, for tools/integration_check.py,
* which fills in the integration method and the step (@METHOD@, @STEP@) of the bench it judges.
* Ideal L, C and R: this deck tests the simulator's integration, not a circuit.
.param f0 = 2.14e9
.param c0 = 2p
.param l0 = {1/((2*3.14159265358979*f0)**2*c0)}
L1 a 0 {l0}
C1 a 0 {c0} ic=1
R1 a 0 {20/(2*3.14159265358979*f0*c0)}
.options method=@METHOD@
.control
set num_threads=1
tran @STEP@ 8n 0 @STEP@ uic
meas tran t1 when v(a)=0 fall=2
meas tran t2 when v(a)=0 fall=12
let ring_hz = 10/(t2 - t1)
echo "ring_hz = $&ring_hz"
.endc
.end
