# a layout script that raises: the flow must stop this cell with one line naming this file
raise ValueError("resistor does not fit")
