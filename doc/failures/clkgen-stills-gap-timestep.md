# clkgen: pz to pa gap merged by the stills time step

With pa waiting about 1 ns after pz in both modes, the clkgen bench read an order gap of 0.057 ns at ff_hot in stills (0.074 at ff_hot_low, 0.081 at ss_hot_passives_low), against 0.1 ns, while video read 0.385 ns at ff_hot.
The gap was pz down to pa up at the second sample-to-amp boundary (`signoff sim` clkgen, ff_hot, stills, on the tree before commit 7df50f9, not committed).

The stills timer's output rises over about 10 ns, because its node moves nine times slower than in video.
Probing the deck showed timed, pz, pz_low, pz_clear and pa all moving together in one accepted time step of about 2 ns, the bench's largest step in stills, so the gate delays between pz and pa disappeared from the record.
In video the largest step is 0.5 ns, and the same gap of 1.3 ns appears as it is.

The stills boundary has time to spare, so pa now waits for a second delay after pz in stills only (pz_clear_stills), which gives 2.2 to 4.4 ns between pz and pa over the locked and crossed corners, and the stills order gap is 0.385 ns or more (commit 7df50f9).
Video keeps the short gap, which the 40 ns boundary needs.
