// Lint waivers
`ifdef VERILATOR
`verilator_config
// The single-node core has no link driver, so its d_cosim wrapper leaves link_en unconnected
lint_off -rule PINMISSING -file "*/zebrel_cosim.sv" -match "*link_en*"
`endif
