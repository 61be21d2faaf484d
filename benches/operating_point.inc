* Operating point of the extracted core, for every deck that starts from one.
* While the large driver's, the sink's and the FVF's range switches are open,
* nodes between them float on leakage near 1e-18 S at slow_cold, and Newton
* then pivots on such conductances: pivtol and pivrel accept those pivots.
.option pivtol=1e-16 pivrel=1e-5
* At slow_cold the direct iteration and gmin and source stepping still fail in
* most cases of the stability deck, and ngspice's last resort, a transient of
* 10 us, left the slow loop unsettled. optran makes that transient 1 ms (the
* slow loop settles in a few hundred us) in steps of 0.2 us with gear, which
* in 0.5 us steps or with trapezoidal integration stopped in some cases with
* "timestep too small" at VIN. A longer itl2 instead made each failing step run
* for minutes on this core (doc/failures.rst). A state that has not settled
* still fails the decks' own checks: the stability measure's dead-loop test and
* the transient decks' settled-start guard.
.option method=gear
.control
optran 1 1 1 0.2u 1m 0
.endc
