# two precharged nodes with a stack each, for the droop bench's own tests
[tst_two_1]
clock = "CK"
pins = [
    { name = "A", direction = "input" },
    { name = "B", direction = "input" },
    { name = "CK", direction = "input" },
    { name = "X_N", direction = "output", function = "!(CK & A)" },
    { name = "Y_N", direction = "output", function = "!(CK & B)" },
]
