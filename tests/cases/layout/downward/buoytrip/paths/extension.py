EDGES = ("rise", "fall")
