* stand-in of the core's regulated parts for the bias benches: the tail, its en switch (on) and
* the replica with its switch, as cells/core.spice sizes them. the bench holds the tail node tl.
.subckt core_standin vdd vbp vbr rep tl
xtail td vbp vdd vdd sg13_lv_pmos w=160u l=0.3u ng=20
xtsw tl 0 td vdd sg13_lv_pmos w=120u l=0.13u ng=20
xrep rpd vbr vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1
xrsw rep 0 rpd vdd sg13_lv_pmos w=6u l=0.13u ng=1
.ends core_standin
