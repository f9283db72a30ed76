* a deck ngspice cannot run (an unknown subcircuit): chk::run_ngspice must
* raise an error naming it (tests/parts/guards.tcl, guard/ngspice-exit)
V1 a 0 1
R1 a 0 1k
X1 a b nosuchsub
.tran 1n 10n
.control
run
.endc
.end
