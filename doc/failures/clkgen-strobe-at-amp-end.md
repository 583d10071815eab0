# clkgen: strobe at the end of amplify

The first whole-converter run at tt read code 466 for an input at the centre of code 443.
The residue of cycle 2 was 0.638 V at the end of amplify and 0.412 V in the following resample phase.
The strobe was built as clk AND (amp AND NOT pe), so at the amp to res edge it fired for the 2.5 ns that amp stays high after the clock rises.
The comparators decided again on the stale bus while pa was still high, t3 changed, and one DAC half-unit moved from refn to refp inside the amplify phase.
The charge that this moved was left on Cf when pa fell.

The strobe now also needs pa low (pab), so pc rises only at the end of a sampling phase and falls when pa rises or with the clock.

In the stateless clkgen the strobe is enabled by first, a register of the sequencer that is low in every res period from the edge on, so pc can no longer fire at the amp to res edge and the pab term is gone.
