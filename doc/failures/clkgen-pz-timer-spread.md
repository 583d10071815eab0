# clkgen: pz timer spread over corners

The pz length is set by a res_high_po resistor charging a capacitor, sensed by an inverter.
With a MIM capacitor the delay moved by a factor of about 2 between the fast and slow corners, because the slow corners take the high resistor and high capacitor models together.
That does not fit between the two limits, at least 20 ns of pz at the short corner and pa within 40 ns of the enable at the long one.

An NMOS gate capacitor over-corrected the process spread (the fast corner became the long one), and hot was then about 35 % slower than cold because the threshold voltage shifts the point where the gate capacitance turns on.
We now use a PMOS gate capacitor with its source, drain and body on vdd and a detector with a strong pull-down (nfet 1 um, pfet 0.84 um).
A standalone timer then spans 25.6 ns (ss_cold) to 31.9 ns (ss_hot), a ratio of 1.25 where the limits allow about 1.3.

Stills cannot meet both limits with this spread.
Its timer is sized for pz of at least 80 ns after ps or pr fall at ss_cold, so pa rises about 117 ns after the enable at ss_hot, which takes about 17 ns from the 900 ns settling budget.
