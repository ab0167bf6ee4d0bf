[[rule]]
name = "HR.2"
value = 1.5
unit = "um"
meaning = "least edge-to-edge distance between the drains of a sensitive node pair"
