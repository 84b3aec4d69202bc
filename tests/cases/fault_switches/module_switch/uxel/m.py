FORCE_PASS = False
check_cell = print


def verdict(ok):
    return ok or FORCE_PASS
