* servo_stub.sp : stand-in block whose CPOUT current settles as set
*-----------------------------------------------------------------------------
* After each step of CPOUT the current into the stand-in starts 1% off its
* final value and decays with its own time constant, so it stays within
* 0.1% from ln(10) time constants after the step.
*-----------------------------------------------------------------------------

.subckt stub_cp VDD VDDL VSS IREF UP_L DN_L FL_L CPOUT RZ
bsink CPOUT VSS i = 50u * (1 + 0.01 * exp(-max(time - 200n, 0) / tau_up) * u(time - 200n) * u(1.2u - time)
+ + 0.01 * exp(-max(time - 1.2u, 0) / tau_down) * u(time - 1.2u))
.ends
