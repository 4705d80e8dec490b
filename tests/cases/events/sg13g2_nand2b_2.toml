# from the kit CDL: MP0/MN0 invert A_N onto net A; Y pulls up through MP1 (B) or MP2 (A)
# and down through MN1 (B) and MN2 (A) in series, so Y = !(A & B) = A_N | !B
inputs = ["A_N", "B"]
outputs = ["Y"]
function = { Y = "A_N | !B" }

# A_N B Y
truth = [
    [0, 0, 1],
    [0, 1, 0],
    [1, 0, 1],
    [1, 1, 1],
]

[[event]]
pin = "A_N"
side = { B = 0 }
when = "!B"
kind = "hidden"

[[event]]
pin = "A_N"
side = { B = 1 }
when = "B"
kind = "output"
output = "Y"
sense = "positive_unate"

[[event]]
pin = "B"
side = { A_N = 0 }
when = "!A_N"
kind = "output"
output = "Y"
sense = "negative_unate"

[[event]]
pin = "B"
side = { A_N = 1 }
when = "A_N"
kind = "hidden"
