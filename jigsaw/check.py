def check_gds(path, cell, table):
    return []
