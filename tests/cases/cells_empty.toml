kit = "sky130"
