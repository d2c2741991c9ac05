# a footed and a footless P block, for the P output rise bench's own tests
[tst_head_1]
clock = "CKB"
precharge = "CKB"
pins = [
    { name = "A_N", direction = "input" },
    { name = "CKB", direction = "input" },
    { name = "Y", direction = "output", function = "!CKB & !A_N" },
]

[tst_foot_1]
clock = "CKB"
precharge = "CKB"
pins = [
    { name = "A_N", direction = "input" },
    { name = "B_N", direction = "input" },
    { name = "CKB", direction = "input" },
    { name = "Z", direction = "output", function = "!CKB & !A_N & !B_N" },
]
