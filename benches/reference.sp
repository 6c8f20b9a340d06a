* bench reference for the iref pin: a cascoded pmos mirror from vdd, so the pin never rises
* above vdd. rcas drops 0.35 v between the gates, which keeps the lower pair saturated at
* 1.14 v and 85 c. with a smaller drop, or a denser device, the current follows vdd by about 1%/v.
.subckt reference_mirror vdd sink out
xmin nin gate vdd vdd sg13_lv_pmos w=160u l=4u ng=16
xmcin gate sink nin vdd sg13_lv_pmos w=160u l=4u ng=16
rcas gate sink 7k
xmout nout gate vdd vdd sg13_lv_pmos w=160u l=4u ng=16
xmcout out sink nout vdd sg13_lv_pmos w=160u l=4u ng=16
.ends reference_mirror
