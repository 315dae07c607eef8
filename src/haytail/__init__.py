"""haytail: sizing, layout and sign-off of a low-voltage high-CMRR OTA on SKY130."""
