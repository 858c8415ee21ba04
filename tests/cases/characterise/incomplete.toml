[[corner]]
name = "tt"
process = "tt"
temp = 25
lib = ["lib/test_typ.lib"]
