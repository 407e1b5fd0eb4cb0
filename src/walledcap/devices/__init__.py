"""The library's own device code for sg13_hv_nmos and sg13_hv_pmos (hvmos) and cap_cmim (mim)."""
