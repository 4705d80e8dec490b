# from the kit CDL: MP0/MN0 make Sb = !S; net6 is pulled to !A0 through MP2/MN1 while S is low and to !A1
# through MP4/MN3 while S is high, and MP5/MN5 invert net6 onto X, so X = S ? A1 : A0
inputs = ["A0", "A1", "S"]
outputs = ["X"]
function = { X = "(A0 & !S) | (A1 & S)" }

# A0 A1 S X
truth = [
    [0, 0, 0, 0],
    [0, 0, 1, 0],
    [0, 1, 0, 0],
    [0, 1, 1, 1],
    [1, 0, 0, 1],
    [1, 0, 1, 0],
    [1, 1, 0, 1],
    [1, 1, 1, 1],
]

[[event]]
pin = "A0"
side = { A1 = 0, S = 0 }
when = "!A1&!S"
kind = "output"
output = "X"
sense = "positive_unate"

[[event]]
pin = "A0"
side = { A1 = 1, S = 0 }
when = "A1&!S"
kind = "output"
output = "X"
sense = "positive_unate"

[[event]]
pin = "A0"
side = { A1 = 0, S = 1 }
when = "!A1&S"
kind = "hidden"

[[event]]
pin = "A0"
side = { A1 = 1, S = 1 }
when = "A1&S"
kind = "hidden"

[[event]]
pin = "A1"
side = { A0 = 0, S = 1 }
when = "!A0&S"
kind = "output"
output = "X"
sense = "positive_unate"

[[event]]
pin = "A1"
side = { A0 = 1, S = 1 }
when = "A0&S"
kind = "output"
output = "X"
sense = "positive_unate"

[[event]]
pin = "A1"
side = { A0 = 0, S = 0 }
when = "!A0&!S"
kind = "hidden"

[[event]]
pin = "A1"
side = { A0 = 1, S = 0 }
when = "A0&!S"
kind = "hidden"

# S is non-unate: it selects A1 on its rise, so X follows A1 - A0
[[event]]
pin = "S"
side = { A0 = 0, A1 = 1 }
when = "!A0&A1"
kind = "output"
output = "X"
sense = "positive_unate"

[[event]]
pin = "S"
side = { A0 = 1, A1 = 0 }
when = "A0&!A1"
kind = "output"
output = "X"
sense = "negative_unate"

[[event]]
pin = "S"
side = { A0 = 0, A1 = 0 }
when = "!A0&!A1"
kind = "hidden"

[[event]]
pin = "S"
side = { A0 = 1, A1 = 1 }
when = "A0&A1"
kind = "hidden"
