* a kit device placed ahead of the IP, which shifts every mismatch draw after it
xahead ahead_drain ahead_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
