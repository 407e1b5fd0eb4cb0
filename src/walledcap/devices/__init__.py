"""The library's own device code: sg13_hv_nmos, sg13_hv_pmos (hvmos) and cap_cmim (mim)."""
