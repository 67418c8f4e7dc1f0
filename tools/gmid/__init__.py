"""gm/ID and intrinsic-gain tables for the SKY130 MOS devices."""
