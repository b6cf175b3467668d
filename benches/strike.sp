* Single-event strike, 0.7 pC double exponential (45 ps collection, 145 ps track)

* The strike starts on the rising edge of trig, a 1 ps step from a PULSE source that the deck
* schedules, so the solver has a breakpoint at the onset. The step drives two first-order
* sections, and the difference of their outputs is exp(-t/145p) - exp(-t/45p), scaled to 7 mA.

* Rdiag gives the struck side of the 0 V meter a diagonal entry in the matrix. Without one, KLU
* needed ten Newton iterations a time point on the fast strike deck and stalled the low-voltage
* one at about 40, against five or six with it. At 1e30 ohm it carries no current that any
* measure can see.

* charge leaves the node (NMOS drain)
.subckt strike_out node trig
Rcollect trig collect 1k
Ccollect collect 0 45f
Rtrack trig track 1k
Ctrack track 0 145f
Gstrike node 0 collect track 7m
Rdiag node 0 1e30
.ends strike_out

* charge enters the node (PMOS drain)
.subckt strike_in node trig
Rcollect trig collect 1k
Ccollect collect 0 45f
Rtrack trig track 1k
Ctrack track 0 145f
Gstrike 0 node collect track 7m
Rdiag node 0 1e30
.ends strike_in
