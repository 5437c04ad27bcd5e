* DEVICE UNDER TEST AT TRIM CODE 4, 0.9 V VARIANT
xdut vdd 0 rst_n trim0 trim1 trim2 0 0 pass fail atb galvoltwatch_ret
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 vdd 10k

* RST_N LOAD
xload rst_load rst_n vdd 0 sg13g2_buf_1
cwire rst_n 0 20f
