* stand-in of the core's regulated parts for the bias benches: the tail, its en switch (on) and
* the replica with its switch, as cells/core.spice sizes them. the bench holds the tail node tl.
.subckt core_standin vdd vbp vbr rep tl
xtail td vbp vdd vdd sg13_lv_pmos w=640u l=0.3u ng=40
xtsw tl 0 td vdd sg13_lv_pmos w=480u l=0.13u ng=40
xrep rpd vbr vdd vdd sg13_lv_pmos w=32u l=0.3u ng=2
xrsw rep 0 rpd vdd sg13_lv_pmos w=24u l=0.13u ng=2
.ends core_standin
