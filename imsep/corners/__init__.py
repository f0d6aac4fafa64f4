"""Stage 1: FF and SS corners as shifts of PHIG, U0, XL and EOT."""
