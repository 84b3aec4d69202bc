"""Uxel: open CMOS<->CML level-crossing cells for IHP SG13G2."""
