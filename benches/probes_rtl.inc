* ============================================================================
* probes_rtl.inc
* Probe nets of caspian_top_rtl for the stress figures
* ============================================================================

.include benches/probes_ip.inc

* ---- caspian_ready ----------------------------------------------------------------
* caspian_ready runs in Icarus here, so it adds no device. Its own devices are
* stress-checked only in the runs that keep its transistors.
.meas tran lv_ready_v param='0'
