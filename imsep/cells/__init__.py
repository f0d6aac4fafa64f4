"""Stage 3: cells, their NLDM tables and the Liberty writer."""
