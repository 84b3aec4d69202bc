def run(out, check=True:
    return out
