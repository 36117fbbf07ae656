* the top cell's wiring of the two cells
.subckt vdc VDDH VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TEST_EN TCK TDI VOUT ATEST
xcore VDDH VSS ENH ENHB VREF IBEA IBTB vdc_core
xrefdiv VREF VREFD VSS vdc_refdiv
.ends vdc
