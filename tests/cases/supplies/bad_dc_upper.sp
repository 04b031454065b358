supply with dc keyword in capitals
VCC vcc 0 {vcc}
VDD_TREE VDD_TREE 0 DC 1.2
.end
