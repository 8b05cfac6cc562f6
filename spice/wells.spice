* varactor well junctions
* The varactors' n-wells sit on outp and outn, and neither the kit's MOS model nor Magic's extraction of the bank
* holds their junction to the substrate. Each well of the drawn bank (NWell 31/0 of the GDS from `make layout`) is
* one of the kit's n-well to substrate diodes at its drawn size, 136.97 um2 and 100.42 um a side in all.
.subckt wells outp outn vss

* outp side, from the axis out: base varactor, then bits 0 to 3
xwp_base outp vss ddnwpsub w=12.5u l=6.21u
xwp_bit0 outp vss ddnwpsub w=2.82u l=3.96u
xwp_bit1 outp vss ddnwpsub w=2.82u l=4.46u
xwp_bit2 outp vss ddnwpsub w=2.82u l=5.46u
xwp_bit3 outp vss ddnwpsub w=3.7u l=5.46u

* outn side, the mirror image
xwn_base outn vss ddnwpsub w=12.5u l=6.21u
xwn_bit0 outn vss ddnwpsub w=2.82u l=3.96u
xwn_bit1 outn vss ddnwpsub w=2.82u l=4.46u
xwn_bit2 outn vss ddnwpsub w=2.82u l=5.46u
xwn_bit3 outn vss ddnwpsub w=3.7u l=5.46u
.ends wells
