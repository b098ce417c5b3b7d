* Every unit is its own instance, reached through a doubling tree of subcircuits, so that each draws its own
* mismatch (1 % / sqrt(4 um2) = 0.5 % a unit). cap_cmim's first pin is the top plate: top plates are the
* comparator's node, bottom plates are driven by dacdrv.

* unit: 6.0 fF of area and 0.32 fF of perimeter; the smallest square with the kit's 1.3 um2 and 0.5 % matching
.subckt cdac_u1 top b
xc top b cap_cmim w=2u l=2u
.ends cdac_u1
.subckt cdac_u2 top b
x0 top b cdac_u1
x1 top b cdac_u1
.ends cdac_u2
.subckt cdac_u4 top b
x0 top b cdac_u2
x1 top b cdac_u2
.ends cdac_u4
.subckt cdac_u8 top b
x0 top b cdac_u4
x1 top b cdac_u4
.ends cdac_u8
.subckt cdac_u16 top b
x0 top b cdac_u8
x1 top b cdac_u8
.ends cdac_u16
.subckt cdac_u32 top b
x0 top b cdac_u16
x1 top b cdac_u16
.ends cdac_u32
.subckt cdac_u64 top b
x0 top b cdac_u32
x1 top b cdac_u32
.ends cdac_u64
.subckt cdac_u128 top b
x0 top b cdac_u64
x1 top b cdac_u64
.ends cdac_u128
.subckt cdac_u256 top b
x0 top b cdac_u128
x1 top b cdac_u128
.ends cdac_u256
.subckt cdac_u512 top b
x0 top b cdac_u256
x1 top b cdac_u256
.ends cdac_u512

.subckt cdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
x9 top b9 cdac_u512
x8 top b8 cdac_u256
x7 top b7 cdac_u128
x6 top b6 cdac_u64
x5 top b5 cdac_u32
x4 top b4 cdac_u16
x3 top b3 cdac_u8
x2 top b2 cdac_u4
x1 top b1 cdac_u2
x0 top b0 cdac_u1
xd top bd cdac_u1
* wire: top-plate mesh over the 32 x 32 array (TopMetal1 straps, ~150 um x 150 um) and its route to topsw and
* the comparator: ~100 fF, 1.5 % of Ctot, which scales the DAC's full range by Ctot/(Ctot+Ctop)
ctop top 0 100f
* wire: bottom-plate routes from dacdrv into the array (Metal2/3), about 0.1 fF a unit plus 5 fF of trunk each
cb9 b9 0 56f
cb8 b8 0 31f
cb7 b7 0 18f
cb6 b6 0 11f
cb5 b5 0 8f
cb4 b4 0 6.6f
cb3 b3 0 5.8f
cb2 b2 0 5.4f
cb1 b1 0 5.2f
cb0 b0 0 5.1f
cbd bd 0 5.1f
.ends cdac
