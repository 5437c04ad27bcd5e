galvoltwatch deck for the retarget test
.include spice/galvoltwatch.spice
.include benches/dut.spice
.include benches/ref_settle.spice
* galvoltwatch's own words in a comment stay as they are
xsecond vdd 0 rst_n trim0 trim1 trim2 0 0 pass fail atb galvoltwatch
vsupply vdd 0 {vdd}
.end
