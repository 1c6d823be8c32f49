"""Phase-domain model, host driver and waveform measurements of the quadrature DLL."""
