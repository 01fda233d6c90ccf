# Synthesis onto the zone-knit library

set sources $::env(VERILOG_FILES)
set top $::env(TOP)
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# Yosys 0.69 keeps abc's converted copy of a Liberty in a cache under TMPDIR, and can
# reuse a stale copy when the file is rewritten in place, so read it fresh every run.
yosys libcache -scl -disable

# read and synthesise
foreach file $sources {
    yosys read_verilog $file
}
yosys synth -flatten -top $top

# map onto the library
# The DCVSL cells take each input with its complement (A and A_N), which abc cannot
# drive, so they are kept out of the mapping.
yosys abc -liberty $liberty -dont_use DCVSL_*
yosys hilomap -hicell TIE HI -locell TIE LO
yosys opt_clean

# report and write
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
