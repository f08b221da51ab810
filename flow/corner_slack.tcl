# worst slack of each corner
# The flow's own metrics give only the worst of all corners, so each corner is added beside them.
foreach corner $::env(CORNERS) {
    utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
    utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -corner $corner -min]
}
