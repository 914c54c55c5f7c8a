# ==============================================================================
# corners.tcl   Worst slack of each library corner as metrics
# ==============================================================================

# The stock final report gives only the worst over all corners, so each
# corner's own figure is added beside it (finish__timing__setup__ws__corner:slow).
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [sta::worst_slack -scene $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner"  [sta::worst_slack -scene $corner -min]
}
