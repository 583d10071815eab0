# Operating point failure with a 0.42 um by 20 um NMOS

The preamplifier tail was first built from two nfet_01v8 devices of W = 0.42 um and L = 20 um. At ss and -40 C the operating point did not converge (singular matrix at the device source) even for a single device on its own, while tt and the same device at W = 0.5 um were fine. We use W = 0.5 um for every long device in the comparator.
