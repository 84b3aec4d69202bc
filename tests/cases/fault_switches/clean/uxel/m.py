def run(out, n=3, report=True):
    return out, n, report


def main():
    return run("x", n=4, report=False)
