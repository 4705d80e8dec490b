# from the kit CDL: MP0/MN0 invert A onto net1 and MP1/MN1 invert TE_B onto net3; Z pulls up through MP2 (TE_B)
# and MP3 (net1) in series and down through MN2 (net1) and MN3 (net3) in series, so Z = A while TE_B is low and
# is released while TE_B is high
inputs = ["A", "TE_B"]
outputs = ["Z"]
function = { Z = "A" }
three_state = { Z = "TE_B" }

# A TE_B Z
truth = [
    [0, 0, 0],
    [0, 1, "Z"],
    [1, 0, 1],
    [1, 1, "Z"],
]

[[event]]
pin = "A"
side = { TE_B = 0 }
when = "!TE_B"
kind = "output"
output = "Z"
sense = "positive_unate"

[[event]]
pin = "A"
side = { TE_B = 1 }
when = "TE_B"
kind = "hidden"

# TE_B falling enables Z to the level of A, TE_B rising releases it
[[event]]
pin = "TE_B"
side = { A = 0 }
when = "!A"
kind = "three_state"
output = "Z"
sense = "negative_unate"
level = 0

[[event]]
pin = "TE_B"
side = { A = 1 }
when = "A"
kind = "three_state"
output = "Z"
sense = "negative_unate"
level = 1
