mos_sweep
* ----------------------------------------------------------------------------
* mos_sweep.sp        gm/ID, ID/W and ft sweep of the 1.8 V devices
* ----------------------------------------------------------------------------
* CORNER and CELSIUS are replaced by model/tables.py before the run.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp CELSIUS

* ----------------------------------------------------------------------------
* nfet, gate swept, drain at 0.9 V
* ----------------------------------------------------------------------------

vgn    gn   0    0
vdn    dn   0    0.9

* W = 1 um so that ID is already ID/W
xn015  dn   gn   0    0    sky130_fd_pr__nfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xn025  dn   gn   0    0    sky130_fd_pr__nfet_01v8  w=1 l=0.25  ad=0.29 as=0.29 pd=2.58 ps=2.58
xn050  dn   gn   0    0    sky130_fd_pr__nfet_01v8  w=1 l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* pfet, source and body at 1.8 V, source-gate voltage swept, drain 0.9 V down
* ----------------------------------------------------------------------------

vsp    sp   0    1.8
vsg    sp   gp   0
vsd    sp   dp   0.9

xp015  dp   gp   sp   sp   sky130_fd_pr__pfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xp025  dp   gp   sp   sp   sky130_fd_pr__pfet_01v8  w=1 l=0.25  ad=0.29 as=0.29 pd=2.58 ps=2.58
xp050  dp   gp   sp   sp   sky130_fd_pr__pfet_01v8  w=1 l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

save @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm]
+ @m.xn015.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xn025.msky130_fd_pr__nfet_01v8[id] @m.xn025.msky130_fd_pr__nfet_01v8[gm]
+ @m.xn025.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xn050.msky130_fd_pr__nfet_01v8[id] @m.xn050.msky130_fd_pr__nfet_01v8[gm]
+ @m.xn050.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xp015.msky130_fd_pr__pfet_01v8[id] @m.xp015.msky130_fd_pr__pfet_01v8[gm]
+ @m.xp015.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xp025.msky130_fd_pr__pfet_01v8[id] @m.xp025.msky130_fd_pr__pfet_01v8[gm]
+ @m.xp025.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xp050.msky130_fd_pr__pfet_01v8[id] @m.xp050.msky130_fd_pr__pfet_01v8[gm]
+ @m.xp050.msky130_fd_pr__pfet_01v8[cgg]

* nfet sweep
dc vgn 0 1.8 0.01
let id_015   = abs(@m.xn015.msky130_fd_pr__nfet_01v8[id])
let gmid_015 = @m.xn015.msky130_fd_pr__nfet_01v8[gm] / id_015
let idw_015  = id_015 * 1e6
let ft_015   = @m.xn015.msky130_fd_pr__nfet_01v8[gm] / (2 * pi * @m.xn015.msky130_fd_pr__nfet_01v8[cgg]) / 1e9
let id_025   = abs(@m.xn025.msky130_fd_pr__nfet_01v8[id])
let gmid_025 = @m.xn025.msky130_fd_pr__nfet_01v8[gm] / id_025
let idw_025  = id_025 * 1e6
let ft_025   = @m.xn025.msky130_fd_pr__nfet_01v8[gm] / (2 * pi * @m.xn025.msky130_fd_pr__nfet_01v8[cgg]) / 1e9
let id_050   = abs(@m.xn050.msky130_fd_pr__nfet_01v8[id])
let gmid_050 = @m.xn050.msky130_fd_pr__nfet_01v8[gm] / id_050
let idw_050  = id_050 * 1e6
let ft_050   = @m.xn050.msky130_fd_pr__nfet_01v8[gm] / (2 * pi * @m.xn050.msky130_fd_pr__nfet_01v8[cgg]) / 1e9
wrdata nfet.txt gmid_015 idw_015 ft_015 gmid_025 idw_025 ft_025 gmid_050 idw_050 ft_050

* pfet sweep
dc vsg 0 1.8 0.01
let id_015   = abs(@m.xp015.msky130_fd_pr__pfet_01v8[id])
let gmid_015 = @m.xp015.msky130_fd_pr__pfet_01v8[gm] / id_015
let idw_015  = id_015 * 1e6
let ft_015   = @m.xp015.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xp015.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
let id_025   = abs(@m.xp025.msky130_fd_pr__pfet_01v8[id])
let gmid_025 = @m.xp025.msky130_fd_pr__pfet_01v8[gm] / id_025
let idw_025  = id_025 * 1e6
let ft_025   = @m.xp025.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xp025.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
let id_050   = abs(@m.xp050.msky130_fd_pr__pfet_01v8[id])
let gmid_050 = @m.xp050.msky130_fd_pr__pfet_01v8[gm] / id_050
let idw_050  = id_050 * 1e6
let ft_050   = @m.xp050.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xp050.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
wrdata pfet.txt gmid_015 idw_015 ft_015 gmid_025 idw_025 ft_025 gmid_050 idw_050 ft_050
.endc

.end
