# mdac bench slowed by its behavioural sources

The mdac deck took 14 to 40 minutes a run in video, and every stills run ran into its
45-minute cap, while a converter run of longer simulated time took 10 minutes.
`rusage` on a two-conversion excerpt at tt showed 24.4 Newton iterations a time point
(91,455 for 3,724 points), against 5.3 in an excerpt of the converter deck.

We cut the deck down in scratch runs outside CI, each 2.6 us of video at tt. Without the
comparators it still took 24 iterations a point, with the ladder on its own reference
sources 25, and with refp and refn unloaded 22, so neither the sub-ADC nor the references
were the cause. In the first 1.6 us the deck took 30 iterations a point. The same excerpt
took 4.7 with the thermometer B-sources replaced by fixed sources, 4.7 with the input
B-sources replaced by fixed sources, and 4.7 with both B-source groups in place but the
inputs set by plain sources at the same voltages. The cost came from the two groups of
behavioural sources together (the thermometer lines decoded from a digit node, the inputs
taken from a difference node), not from the circuit.

The deck now drives the inputs and the five thermometer lines from PWL sources. In the
`signoff sim` runs at tt that followed, the video run took 6.3 minutes and the stills run
9.5 minutes, with the machine loaded by other runs, for 14 mini-conversions where 12 took
14 and more than 45 minutes before. Stills now also limits its step to 20 ns, as the
converter decks do.

The converter decks keep their input B-sources, because the same swap there changed
nothing (28,830 and 28,868 iterations for 5,453 and 5,429 points in two-conversion
excerpts at tt).

A like case met in the switch bench: a 10 ps print step with KLU cost 18 iterations a
point on one held mdac_array, and 2 with a 0.1 ns print step or with the sparse solver.
