# A limits file cut off inside its first [[corner]] table
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt
