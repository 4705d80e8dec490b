# designs of items check paths, timed at each input slew
#   mapped: ABC maps the RTL onto the library; otherwise the netlist instantiates the cells itself
#   load_pf: on every output that does not end a timed path
#   ends: outputs where timed paths end, loaded by their fanout alone (default: every output)
#   tied: inputs held at 0 or 1 under case analysis on every path, where no path starts

[[design]]
name = "mapped"
verilog = "paths.v"
top = "paths"
mapped = true
slews_ns = [0.12]
load_pf = 0.03
stages = [2, 5]

# a weak sg13g2_a221oi_1 into three sg13g2_buf_8 A and three sg13g2_nand2b_2 B inputs, so most of each stage's
# load is input capacitance
[[design]]
name = "fanout_1"
verilog = "fanout.v"
top = "fanout_1"
mapped = false
slews_ns = [0.05, 1.2]
load_pf = 0.005
ends = ["y"]
tied = {lo = 0}
stages = [1, 1]

[[design]]
name = "fanout_2"
verilog = "fanout.v"
top = "fanout_2"
mapped = false
slews_ns = [0.05, 1.2]
load_pf = 0.005
ends = ["y"]
tied = {lo = 0}
stages = [2, 2]

[[design]]
name = "fanout_9"
verilog = "fanout.v"
top = "fanout_9"
mapped = false
slews_ns = [0.05, 1.2]
load_pf = 0.005
ends = ["y"]
tied = {lo = 0}
stages = [9, 9]
