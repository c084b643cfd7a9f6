# qb split in two on the first LVS run

The first extraction of the slice had 25 nets against 24 in the schematic. The reset NAND's pfet drain stood alone with the other pfet, and the rest of qb was a separate net.

The pfet drain reaches qb through a third-metal riser that lands on the qb track in second metal. The riser sits on the pfet's drain stripe, 0.44 um right of the nfet drain, but the track ended at the nfet drain, so the riser's via landed on nothing. The track now runs on to the riser. LVS then matched uniquely.
