# from the kit CDL: Y pulls down through MN0/MN1 (A1 and A2 in series), MN2/MN3 (B1 and B2 in series) or MN4 (C1),
# and up through MP0 or MP3, then MP1 or MP4, then MP2, so Y = !((A1 & A2) | (B1 & B2) | C1)
# every edge that moves Y inverts it; the side states of each pin are written as its when
inputs = ["A1", "A2", "B1", "B2", "C1"]
outputs = ["Y"]
function = { Y = "!((A1 & A2) | (B1 & B2) | C1)" }

# A1 A2 B1 B2 C1 Y
truth = [
    [0, 0, 0, 0, 0, 1],
    [0, 0, 0, 0, 1, 0],
    [0, 0, 0, 1, 0, 1],
    [0, 0, 0, 1, 1, 0],
    [0, 0, 1, 0, 0, 1],
    [0, 0, 1, 0, 1, 0],
    [0, 0, 1, 1, 0, 0],
    [0, 0, 1, 1, 1, 0],
    [0, 1, 0, 0, 0, 1],
    [0, 1, 0, 0, 1, 0],
    [0, 1, 0, 1, 0, 1],
    [0, 1, 0, 1, 1, 0],
    [0, 1, 1, 0, 0, 1],
    [0, 1, 1, 0, 1, 0],
    [0, 1, 1, 1, 0, 0],
    [0, 1, 1, 1, 1, 0],
    [1, 0, 0, 0, 0, 1],
    [1, 0, 0, 0, 1, 0],
    [1, 0, 0, 1, 0, 1],
    [1, 0, 0, 1, 1, 0],
    [1, 0, 1, 0, 0, 1],
    [1, 0, 1, 0, 1, 0],
    [1, 0, 1, 1, 0, 0],
    [1, 0, 1, 1, 1, 0],
    [1, 1, 0, 0, 0, 0],
    [1, 1, 0, 0, 1, 0],
    [1, 1, 0, 1, 0, 0],
    [1, 1, 0, 1, 1, 0],
    [1, 1, 1, 0, 0, 0],
    [1, 1, 1, 0, 1, 0],
    [1, 1, 1, 1, 0, 0],
    [1, 1, 1, 1, 1, 0],
]

[negative_unate]
A1 = ["A2&!B1&!B2&!C1", "A2&!B1&B2&!C1", "A2&B1&!B2&!C1"]
A2 = ["A1&!B1&!B2&!C1", "A1&!B1&B2&!C1", "A1&B1&!B2&!C1"]
B1 = ["!A1&!A2&B2&!C1", "!A1&A2&B2&!C1", "A1&!A2&B2&!C1"]
B2 = ["!A1&!A2&B1&!C1", "!A1&A2&B1&!C1", "A1&!A2&B1&!C1"]
C1 = [
    "!A1&!A2&!B1&!B2", "!A1&!A2&!B1&B2", "!A1&!A2&B1&!B2",
    "!A1&A2&!B1&!B2", "!A1&A2&!B1&B2", "!A1&A2&B1&!B2",
    "A1&!A2&!B1&!B2", "A1&!A2&!B1&B2", "A1&!A2&B1&!B2",
]

[hidden]
A1 = [
    "!A2&!B1&!B2&!C1", "!A2&!B1&!B2&C1", "!A2&!B1&B2&!C1", "!A2&!B1&B2&C1",
    "!A2&B1&!B2&!C1", "!A2&B1&!B2&C1", "!A2&B1&B2&!C1", "!A2&B1&B2&C1",
    "A2&!B1&!B2&C1", "A2&!B1&B2&C1", "A2&B1&!B2&C1", "A2&B1&B2&C1",
    "A2&B1&B2&!C1",
]
A2 = [
    "!A1&!B1&!B2&!C1", "!A1&!B1&!B2&C1", "!A1&!B1&B2&!C1", "!A1&!B1&B2&C1",
    "!A1&B1&!B2&!C1", "!A1&B1&!B2&C1", "!A1&B1&B2&!C1", "!A1&B1&B2&C1",
    "A1&!B1&!B2&C1", "A1&!B1&B2&C1", "A1&B1&!B2&C1", "A1&B1&B2&C1",
    "A1&B1&B2&!C1",
]
B1 = [
    "!A1&!A2&!B2&!C1", "!A1&!A2&!B2&C1", "!A1&A2&!B2&!C1", "!A1&A2&!B2&C1",
    "A1&!A2&!B2&!C1", "A1&!A2&!B2&C1", "A1&A2&!B2&!C1", "A1&A2&!B2&C1",
    "!A1&!A2&B2&C1", "!A1&A2&B2&C1", "A1&!A2&B2&C1", "A1&A2&B2&C1",
    "A1&A2&B2&!C1",
]
B2 = [
    "!A1&!A2&!B1&!C1", "!A1&!A2&!B1&C1", "!A1&A2&!B1&!C1", "!A1&A2&!B1&C1",
    "A1&!A2&!B1&!C1", "A1&!A2&!B1&C1", "A1&A2&!B1&!C1", "A1&A2&!B1&C1",
    "!A1&!A2&B1&C1", "!A1&A2&B1&C1", "A1&!A2&B1&C1", "A1&A2&B1&C1",
    "A1&A2&B1&!C1",
]
C1 = [
    "A1&A2&!B1&!B2", "A1&A2&!B1&B2", "A1&A2&B1&!B2", "A1&A2&B1&B2",
    "!A1&!A2&B1&B2", "!A1&A2&B1&B2", "A1&!A2&B1&B2",
]
