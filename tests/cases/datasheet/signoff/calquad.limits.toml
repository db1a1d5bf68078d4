# a cut-down copy of the locked limits for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "pout"
figure = "tx.pout_dbm"
min = -12
unit = "dBm"
about = "output power into 50 ohms"

[[spec]]
name = "inl"
figure = "match.inl_lsb"
max = 0.4
unit = "LSB"
samples = 3
about = "amplitude INL over the eight codes"

[[spec]]
name = "evm"
figure = "model.evm_pct"
max = 8
unit = "%"
stretch = true
about = "QPSK EVM at 2 Msym/s"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "cycles"
corners = ["tt"]
about = "cycles where the decoder differs from its reference model"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "worst setup slack over the slow and fast corners"
