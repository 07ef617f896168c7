patience = 2

[library]
cells = ["tx_driver", "rx_slicer", "rx_slicer_bank"]
schematic = "circuits/{cell}.sp"

[[bench]]
name = "tx_driver_tb"
deck = "benches/blocks/tx_driver_tb.sp"
cell = "tx_driver"

[[bench]]
name = "tx_driver_dc"
deck = "benches/blocks/tx_driver_dc.sp"
cell = "tx_driver"

[[bench]]
name = "rx_slicer_tb"
deck = "benches/blocks/rx_slicer_tb.sp"
cell = "rx_slicer"

[[bench]]
name = "lane"
cell = ["tx_driver", "rx_slicer"]
command = ".venv/bin/python benches/lane.py"
minutes = 45
