# Node logic constraints

# Reference and band counter clocks
create_clock -name ref_clk -period 20 [get_ports ref_clk]
create_clock -name clk_half -period 10 [get_ports clk_half]

# Time clk_fb at 16 ns with its measured shortest phase, 40% of the period, on both phases. clk_fb has a 6.4 ns
# high phase, and an exclusive second definition on the same port has a 6.4 ns low phase, which the paths from
# the falling-edge capture to the next rising edge see.
create_clock -name clk_fb -period 16 -waveform {0 6.4} [get_ports clk_fb]
create_clock -name clk_fb_low -period 16 -waveform {0 9.6} [get_ports clk_fb] -add
set_clock_groups -physically_exclusive -group clk_fb -group clk_fb_low
set_clock_groups -asynchronous -group ref_clk -group {clk_fb clk_fb_low} -group clk_half

# The detector settles 2.37 ns after the later of its input edges at ss (model tables fitted at ss). Take 3 ns
# after the comparing edge of clk_fb.
set_input_delay -max 3.0 -clock clk_fb [get_ports {bb[*] toggle[*] tdc_n[*] tdc_w[*] tdc_s[*] tdc_e[*]}]
set_input_delay -min 0.0 -clock clk_fb [get_ports {bb[*] toggle[*] tdc_n[*] tdc_w[*] tdc_s[*] tdc_e[*]}]

# Register bus on ref_clk, with a fifth of the period outside
set_input_delay 4.0 -clock ref_clk [get_ports {addr[*] wdata[*] we}]
set_output_delay 4.0 -clock ref_clk [get_ports {rdata[*]}]

# Reset and mesh_locked are asynchronous and synchronised inside
set_false_path -from [get_ports {rst_n mesh_locked}]

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
