* word-line load on vwl: one selected row switching with wl_en, 15 rows deselected

.include ../spice/array.spice

.subckt wl_load vwl wl_en vdd vdda vss
xsel vdd vdd wl_en wl0 vwl vdd vss row_driver
xrow0 wl0 vdda vss wl_row
xoff1 vss vss wl_en wl1 vwl vdd vss row_driver
xrow1 wl1 vdda vss wl_row
xoff2 vss vss wl_en wl2 vwl vdd vss row_driver
xrow2 wl2 vdda vss wl_row
xoff3 vss vss wl_en wl3 vwl vdd vss row_driver
xrow3 wl3 vdda vss wl_row
xoff4 vss vss wl_en wl4 vwl vdd vss row_driver
xrow4 wl4 vdda vss wl_row
xoff5 vss vss wl_en wl5 vwl vdd vss row_driver
xrow5 wl5 vdda vss wl_row
xoff6 vss vss wl_en wl6 vwl vdd vss row_driver
xrow6 wl6 vdda vss wl_row
xoff7 vss vss wl_en wl7 vwl vdd vss row_driver
xrow7 wl7 vdda vss wl_row
xoff8 vss vss wl_en wl8 vwl vdd vss row_driver
xrow8 wl8 vdda vss wl_row
xoff9 vss vss wl_en wl9 vwl vdd vss row_driver
xrow9 wl9 vdda vss wl_row
xoff10 vss vss wl_en wl10 vwl vdd vss row_driver
xrow10 wl10 vdda vss wl_row
xoff11 vss vss wl_en wl11 vwl vdd vss row_driver
xrow11 wl11 vdda vss wl_row
xoff12 vss vss wl_en wl12 vwl vdd vss row_driver
xrow12 wl12 vdda vss wl_row
xoff13 vss vss wl_en wl13 vwl vdd vss row_driver
xrow13 wl13 vdda vss wl_row
xoff14 vss vss wl_en wl14 vwl vdd vss row_driver
xrow14 wl14 vdda vss wl_row
xoff15 vss vss wl_en wl15 vwl vdd vss row_driver
xrow15 wl15 vdda vss wl_row
.ends wl_load

* bit lines held at vdda, as in precharge
.subckt wl_row wl vdda vss
xcells wl vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vss array_row
.ends wl_row
