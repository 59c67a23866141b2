class SimError(Exception):
    pass
