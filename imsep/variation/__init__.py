"""Stage 2: die-to-die and within-die variation from matching circuits."""
