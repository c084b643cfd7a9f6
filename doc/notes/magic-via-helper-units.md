# The kit's via helpers refuse boxes that Magic has rounded or rescaled

The first batch run of the slice script printed "Via1 width must be at least 0.26um" for a few vias, and each of those calls drew nothing. Magic snaps box edges to lambda (10 nm) by default, so a 0.26 um box centred on a 5 nm coordinate shrank to 0.25 um.

Setting `units microns` together with `snap internal` made it worse: 118 vias failed. The kit's sky130::via1_draw, via2_draw and subconn_draw convert `box width` with magic::i2u as if it were in internal units, and under `units microns` a 0.26 um box read as 0.0013 um.

The script now keeps Magic's default units, gives every box coordinate with a um suffix, and sets `snap internal`, which keeps the 5 nm grid. The Makefile fails the build if the log holds any "must be at least" message.
