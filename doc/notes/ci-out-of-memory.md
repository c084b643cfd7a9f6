# An agreement ramp part was killed for memory in CI

In the clean-clone CI run of commit 3953791 the agreement bench printed no value, because ngspice stopped on ramp part 9 with an empty log. The kernel log showed the out-of-memory killer ending an ngspice process of 2.4 GB.

After the eight whole-converter ramps, signoff runs up to eight jobs at once. The agreement bench then ran its four ramp parts side by side (2.4 GB each) with the model bench's two deck chains (1.5 GB each), while six model runs of that commit also ran their two chains each, beside the power runs. Together they asked for more than the 23 GB of the machine. The run of commit 6b695dd, with one chain a model run, passed by a small margin.

The model bench now runs its decks one after the other again, at 1.5 GB a run, and the agreement bench runs two ramp parts at a time beside its model run, at about 6.5 GB. Seven more jobs of at most 2.4 GB then stay within the machine. Both benches take longer in CI for it.
