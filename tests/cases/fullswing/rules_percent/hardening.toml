[[rule]]
name = "FS.1"
value = 10
unit = "VDD"
meaning = "written as a percentage by mistake"
