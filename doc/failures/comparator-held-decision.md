# Held decisions flipped during the converter runs

In two-conversion runs at tt, ss_cold and ff_hot a decision that had been taken correctly changed 20 to 40 ns after the strobe, when pz fell and pa rose, and the DAC then drove the residue into the rails. At first the StrongARM latch flipped while the strobe was still high. With the SR latch behind it opened only for the first few ns of each strobe, the SR latch itself changed state in a single time step of 3 ns while both of its inputs were idle. Before the event that we examined point by point, the node voltages alternated by about 1 mV from one time point to the next, which is the trapezoidal ringing of ngspice. The same flips appeared with the Gear method, without KLU and with a 1 mOhm supply. One two-conversion run at trtol = 1 had none, but it took more than twice as long, and scaled from it the whole CI run would take over two hours at that setting.

The comparator now holds its decision as charge. A transmission gate passes the inverted StrongARM output to a storage node during a window of 7 to 10 ns after the strobe rises, and two inverters drive q and qb from that node. A node that is held by its capacitance alone has no second state for the solver to fall into, and any later change of the StrongARM is ignored. The hold is long enough for stills mode. In a comparator-alone run at ff_hot a stored high level fell from 1.94 V to 1.74 V over 2 us and a stored low level did not move, both far from the inverter threshold.
