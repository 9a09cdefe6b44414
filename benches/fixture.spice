* Bench fixture: supply network and reference current

* Supply from the bench source sup through board trace and bond wire
.subckt bench_supply sup vdd vss
rtrace sup board 0.1
cboard board vss 100n
rbond board bond 0.05
lbond bond vdd 0.5n
.ends bench_supply

* Reference mirror: a kit pfet pair on vdd that needs about 0.3 V at iout.
* The bench sinks its ideal reference current from gd. The output falls 5%
* below gd's current at 0.28 to 0.34 V across the corners.
.subckt iref_mirror iout gd vdd
xdiode gd gd vdd vdd sky130_fd_pr__pfet_01v8 l=1.2 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xmirror iout gd vdd vdd sky130_fd_pr__pfet_01v8 l=1.2 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
.ends iref_mirror
