Atrex comparator thresholds by bisection

* ============================================================================
* threshold.sp        seven comparator thresholds, one mismatch sample
* ============================================================================

.include core_rig.sp

* input level, stepped by the search
vsig sig 0 dc 0.9

* one clock edge at 0.3 ns
vclk clk_src 0 pulse(0 {vdd} 0.3n 100p 100p 10n 40n)

.include threshold_search.sp

.end
