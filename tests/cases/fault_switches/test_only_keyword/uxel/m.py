def run(out, check=True):
    return out, check


def main():
    return run("x")
