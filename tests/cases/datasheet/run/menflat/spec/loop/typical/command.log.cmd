python3 -m menflat.loop
