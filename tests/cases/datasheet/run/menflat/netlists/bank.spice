* stand-in: the extracted bank
