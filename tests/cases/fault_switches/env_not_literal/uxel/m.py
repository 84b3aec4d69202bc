import os

NAME = "UXEL_" + "JOBS"


def jobs():
    return os.environ.get(NAME, "1")
