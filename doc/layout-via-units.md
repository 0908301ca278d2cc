# Layout: kit via procedures and Magic's units

The first drawing of the segment came out without a single via1, and Magic printed "Via1 width
must be at least 0.2um" for each one. The kit's via procedures (sg13g2::via1_draw and the others)
convert the box with magic::i2u, which assumes internal units, while the kit's startup file sets
`units microns`. Every box then read as 200 times too small.

The script's via helper now switches to internal units around each call to a kit procedure and
back afterwards. Device coordinates are also rounded to the 5 nm grid before they are used, since
a contact column that falls between grid points shrinks a 0.2 um via by 5 nm on rounding.
