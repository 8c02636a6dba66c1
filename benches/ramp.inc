* THRESHOLD RAMP
* Every run powers up with uic, as a real power-up does, so no operating point is solved. The
* source first steps to vfloor in 1 ns, because below 40 mV a 125 C run crawls through
* thousands of steps and nothing is judged there.
* Power-up to the higher of VDD and top, a fast fall to top, then 1 V/ms down to low.
* The comparator has seen 1 V/ms for at least 300 mV before any trimmed trip.
.param vfloor=0.05 top=3.25 low=2.35 high={max(vdd,top)}
* The plateau is held for 0.1 ms after the power-up: the comparator, the bias cell and the
* divider's hysteresis have settled well before, and a longer hold only costs time points.
.param tpower=0.2m tsettle=0.3m tfast={tsettle+(high-top)/1e4+1n} tlow={tfast+(top-low)/1e3}
.param trise={tlow+(top-low)/1e3}

* Longest time step of the ramps: 2 mV of VDD at 1 V/ms. Near each trip the comparator's own
* edges set far shorter steps, and the falling trip at tt moved by under 5 uV against a 1 us
* step at -40, 27 and 125 C (design notes, "CI time on a slower machine").
.param tstepmax=2u

* A falling ramp stops once it is past ramping and BELOW is above decided, since nothing after
* the trip is read. The level lies above half of VDD anywhere on the ramp and below VDD wherever
* the ramp can trip.
.csparam ramping={tfast} decided={(0.5*top+low)/2}
