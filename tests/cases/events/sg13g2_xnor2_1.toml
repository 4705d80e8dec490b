# from the kit CDL: MP0, MP1, MN0 and MN1 make net1 = !(A & B); Y pulls up through MP4 (net1)
# or MP3 (B) and MP2 (A) in series, and down through MN3 (net1) over MN4 (B) or MN2 (A),
# so Y = (A & B) | (!A & !B)
inputs = ["A", "B"]
outputs = ["Y"]
function = { Y = "(A & B) | (!A & !B)" }

# A B Y
truth = [
    [0, 0, 1],
    [0, 1, 0],
    [1, 0, 0],
    [1, 1, 1],
]

[[event]]
pin = "A"
side = { B = 0 }
when = "!B"
kind = "output"
output = "Y"
sense = "negative_unate"

[[event]]
pin = "A"
side = { B = 1 }
when = "B"
kind = "output"
output = "Y"
sense = "positive_unate"

[[event]]
pin = "B"
side = { A = 0 }
when = "!A"
kind = "output"
output = "Y"
sense = "negative_unate"

[[event]]
pin = "B"
side = { A = 1 }
when = "A"
kind = "output"
output = "Y"
sense = "positive_unate"
