* zarin_vref in its harness, enabled with the test pad idle, for benches that
* start from an operating point. The rail source SRC is the deck's own.
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}
vselbg selbg_in 0 0
vselref selref_in 0 0
xh src vrect vdig vdig_drv en_in selbg_in selref_in tpad vref zarin_harness
