import os


def run(out):
    if os.environ.get("UXEL_SKIP_DRC"):
        return out
    return os.environ["PDK"]
