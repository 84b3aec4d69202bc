# a malformed spec: unterminated string
kind = "cml
