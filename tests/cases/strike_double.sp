* Wrong strike for the checker to reject: amplitude doubled (1.4 pC)

* The strike starts on the rising edge of trig, a 1 ps step from a PULSE source that the deck
* schedules, so the solver has a breakpoint at the onset. The step drives two first-order
* sections, and the difference of their outputs is exp(-t/145p) - exp(-t/45p), scaled to 7 mA.

* charge leaves the node (NMOS drain)
.subckt strike_out node trig
Rcollect trig collect 1k
Ccollect collect 0 45f
Rtrack trig track 1k
Ctrack track 0 145f
Gstrike node 0 collect track 14m
.ends strike_out

* charge enters the node (PMOS drain)
.subckt strike_in node trig
Rcollect trig collect 1k
Ccollect collect 0 45f
Rtrack trig track 1k
Ctrack track 0 145f
Gstrike 0 node collect track 14m
.ends strike_in
