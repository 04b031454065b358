source named as a supply on a net with another name
vsupply_tree tree_rail 0 1.2
vcc vcc 0 {vcc}
.end
