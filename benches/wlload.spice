* word-line load on vwl: the selected row and the replica row switching with wl_en, 15 rows deselected

.include ../spice/array.spice

.subckt wl_load vwl wl_en vdd vdda vss
xsel vdd vdd wl_en wl0 vwl vdd vss row_driver
xrow0 wl0 vdda vss wl_row
xoff1 vss vss wl_en wl1 vwl vdd vss row_driver
xrow1 wl1 vss wl_held
xoff2 vss vss wl_en wl2 vwl vdd vss row_driver
xrow2 wl2 vss wl_held
xoff3 vss vss wl_en wl3 vwl vdd vss row_driver
xrow3 wl3 vss wl_held
xoff4 vss vss wl_en wl4 vwl vdd vss row_driver
xrow4 wl4 vss wl_held
xoff5 vss vss wl_en wl5 vwl vdd vss row_driver
xrow5 wl5 vss wl_held
xoff6 vss vss wl_en wl6 vwl vdd vss row_driver
xrow6 wl6 vss wl_held
xoff7 vss vss wl_en wl7 vwl vdd vss row_driver
xrow7 wl7 vss wl_held
xoff8 vss vss wl_en wl8 vwl vdd vss row_driver
xrow8 wl8 vss wl_held
xoff9 vss vss wl_en wl9 vwl vdd vss row_driver
xrow9 wl9 vss wl_held
xoff10 vss vss wl_en wl10 vwl vdd vss row_driver
xrow10 wl10 vss wl_held
xoff11 vss vss wl_en wl11 vwl vdd vss row_driver
xrow11 wl11 vss wl_held
xoff12 vss vss wl_en wl12 vwl vdd vss row_driver
xrow12 wl12 vss wl_held
xoff13 vss vss wl_en wl13 vwl vdd vss row_driver
xrow13 wl13 vss wl_held
xoff14 vss vss wl_en wl14 vwl vdd vss row_driver
xrow14 wl14 vss wl_held
xoff15 vss vss wl_en wl15 vwl vdd vss row_driver
xrow15 wl15 vss wl_held
xreplica vdd vdd wl_en rwl vwl vdd vss row_driver
xrowrep rwl vdda vss wl_replica
.ends wl_load

* bit lines held at vdda, as in precharge
.subckt wl_row wl vdda vss
xcells wl vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vss array_row
.ends wl_row

* replica row as in the array: four replica cells on rwl and the wire, bit lines held at vdda
.subckt wl_replica rwl vdda vss
xrep0 vdda vdda rwl vdda vss bitcell_replica
xrep1 vdda vdda rwl vdda vss bitcell_replica
xrep2 vdda vdda rwl vdda vss bitcell_replica
xrep3 vdda vdda rwl vdda vss bitcell_replica
xcrwl rwl vss cparasitic c=23f
.ends wl_replica

* deselected row: its driver holds wl at vss, so the cells never load vwl and are kept
* as their word-line capacitance only: 32 access gates of 0.42 um (17.5 fF, scaled from an
* ac analysis of one row of 0.3 um cells at tt with wl at 0 V) and 18.4 fF of wire
.subckt wl_held wl vss
xcap wl vss cparasitic c=36f
.ends wl_held
