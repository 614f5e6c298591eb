export PROCESS = ihp-sg13g2
