# ---------------------------------------------------------------------------
# synth.tcl    Demkey controller synthesis to sg13g2_stdcell
# ---------------------------------------------------------------------------

yosys -import

set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  build/controller/demkey_controller.v

# ---------------------------------------------------------------------------
# Read
# ---------------------------------------------------------------------------

# The kit's Verilog models carry specify paths that the Yosys parser rejects,
# so the cells come in as black boxes from the Liberty file instead.
read_liberty -lib $liberty
read_slang rtl/demkey_controller.sv --top demkey_controller
hierarchy -check -top demkey_controller

# ---------------------------------------------------------------------------
# Map
# ---------------------------------------------------------------------------

synth -top demkey_controller -flatten

# Registers land on sg13g2_dfrbp_1 alone, the flop that the leakage estimate
# and the benches use, so the Q-only and scan flops are kept out.
dfflibmap -liberty $liberty \
    -dont_use sg13g2_dfrbpq_* -dont_use sg13g2_sdf* -dont_use sg13g2_dfrbp_2
abc -liberty $liberty -dont_use sg13g2_sighold -dont_use sg13g2_antennanp
opt_clean -purge

# ---------------------------------------------------------------------------
# Check and write
# ---------------------------------------------------------------------------

# Two ports on one net (header_on and awake) cannot be expressed as one
# SPICE node, so each such port gets its own buffer.
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
stat -liberty $liberty

file mkdir [file dirname $output]
write_verilog -noattr -noexpr -nohex -nodec $output
