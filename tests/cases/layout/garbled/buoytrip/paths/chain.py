from ..kits import BuoytripError

def load_chains(path:
    return []
