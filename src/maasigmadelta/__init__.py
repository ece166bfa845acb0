"""Design code of the maasigmadelta modulator: sizing, measurements and model."""
