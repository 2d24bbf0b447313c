* array: 16 rows of 16 bit cells and the replica column
* cell outline from a placement of its six devices, metal at 0.2 fF/um
*   5.4 um along the word line: two n-diffusions of 0.5 um, two p-diffusions of 1.5 um,
*   and four n-well edges of 0.31 um between them
*   4.0 um along the bit line: the 3 um pull-up gate with a contact at each end

.subckt array_row wl bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss
x0 bl0 blb0 wl vdda vss bitcell
x1 bl1 blb1 wl vdda vss bitcell
x2 bl2 blb2 wl vdda vss bitcell
x3 bl3 blb3 wl vdda vss bitcell
x4 bl4 blb4 wl vdda vss bitcell
x5 bl5 blb5 wl vdda vss bitcell
x6 bl6 blb6 wl vdda vss bitcell
x7 bl7 blb7 wl vdda vss bitcell
x8 bl8 blb8 wl vdda vss bitcell
x9 bl9 blb9 wl vdda vss bitcell
x10 bl10 blb10 wl vdda vss bitcell
x11 bl11 blb11 wl vdda vss bitcell
x12 bl12 blb12 wl vdda vss bitcell
x13 bl13 blb13 wl vdda vss bitcell
x14 bl14 blb14 wl vdda vss bitcell
x15 bl15 blb15 wl vdda vss bitcell

* word line: 16 cells and the replica column, 92 um, loaded at both halves
xcwa wl vss cparasitic c=9.2f
xcwb wl vss cparasitic c=9.2f
.ends

.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb vdda vss
xrow0 wl0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow1 wl1 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow2 wl2 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow3 wl3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow4 wl4 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow5 wl5 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow6 wl6 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow7 wl7 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow8 wl8 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow9 wl9 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow10 wl10 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow11 wl11 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow12 wl12 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow13 wl13 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow14 wl14 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row
xrow15 wl15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdda vss array_row

* replica column: four cells on rwl discharge rbl about four times faster than a read cell
xrep0 rbl rblb rwl vdda vss bitcell_replica
xrep1 rbl rblb rwl vdda vss bitcell_replica
xrep2 rbl rblb rwl vdda vss bitcell_replica
xrep3 rbl rblb rwl vdda vss bitcell_replica

* the other twelve are held off and load rbl like a data bit line
xrep4 rbl rblb vss vdda vss bitcell_replica
xrep5 rbl rblb vss vdda vss bitcell_replica
xrep6 rbl rblb vss vdda vss bitcell_replica
xrep7 rbl rblb vss vdda vss bitcell_replica
xrep8 rbl rblb vss vdda vss bitcell_replica
xrep9 rbl rblb vss vdda vss bitcell_replica
xrep10 rbl rblb vss vdda vss bitcell_replica
xrep11 rbl rblb vss vdda vss bitcell_replica
xrep12 rbl rblb vss vdda vss bitcell_replica
xrep13 rbl rblb vss vdda vss bitcell_replica
xrep14 rbl rblb vss vdda vss bitcell_replica
xrep15 rbl rblb vss vdda vss bitcell_replica

* replica word line: 92 um along the replica row, plus the gate load of 12 more access devices
xcrwl rwl vss cparasitic c=23f

* bit lines: 64 um over the column and 10 um into the periphery
xcbl0 bl0 vss cparasitic c=15f
xcblb0 blb0 vss cparasitic c=15f
xcbl1 bl1 vss cparasitic c=15f
xcblb1 blb1 vss cparasitic c=15f
xcbl2 bl2 vss cparasitic c=15f
xcblb2 blb2 vss cparasitic c=15f
xcbl3 bl3 vss cparasitic c=15f
xcblb3 blb3 vss cparasitic c=15f
xcbl4 bl4 vss cparasitic c=15f
xcblb4 blb4 vss cparasitic c=15f
xcbl5 bl5 vss cparasitic c=15f
xcblb5 blb5 vss cparasitic c=15f
xcbl6 bl6 vss cparasitic c=15f
xcblb6 blb6 vss cparasitic c=15f
xcbl7 bl7 vss cparasitic c=15f
xcblb7 blb7 vss cparasitic c=15f
xcbl8 bl8 vss cparasitic c=15f
xcblb8 blb8 vss cparasitic c=15f
xcbl9 bl9 vss cparasitic c=15f
xcblb9 blb9 vss cparasitic c=15f
xcbl10 bl10 vss cparasitic c=15f
xcblb10 blb10 vss cparasitic c=15f
xcbl11 bl11 vss cparasitic c=15f
xcblb11 blb11 vss cparasitic c=15f
xcbl12 bl12 vss cparasitic c=15f
xcblb12 blb12 vss cparasitic c=15f
xcbl13 bl13 vss cparasitic c=15f
xcblb13 blb13 vss cparasitic c=15f
xcbl14 bl14 vss cparasitic c=15f
xcblb14 blb14 vss cparasitic c=15f
xcbl15 bl15 vss cparasitic c=15f
xcblb15 blb15 vss cparasitic c=15f
xcrbl rbl vss cparasitic c=15f
xcrblb rblb vss cparasitic c=15f
.ends
