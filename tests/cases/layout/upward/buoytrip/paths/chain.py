INPUT_PORT = "in"
