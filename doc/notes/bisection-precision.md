# Bisection in one ngspice session

The first offset bench set vin by alterparam and reset at each of its 12 bisection steps. Each reset parses the circuit again and cost about 0.6 s, so the resets alone would have taken half of the bench's budget of 15 CPU-seconds. Values computed in one step were also lost in the next, because each transient makes a new plot and the loop's vectors lived in the old one.

The bench now changes the input source with alter and a vector, which needs no reset, and it keeps every value that must survive a step in the const plot. The mismatch draw of a run is kept, since nothing is parsed again.
