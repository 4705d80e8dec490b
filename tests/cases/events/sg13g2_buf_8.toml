# from the kit CDL: MP0/MN0 invert A onto net1, MP1/MN1 invert net1 onto X, so X = A
inputs = ["A"]
outputs = ["X"]
function = { X = "A" }

# A X
truth = [
    [0, 0],
    [1, 1],
]

[[event]]
pin = "A"
side = {}
when = ""
kind = "output"
output = "X"
sense = "positive_unate"
