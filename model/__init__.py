"""forgeclapp model: frequency, amplitude and phase-noise estimate of the VCO from block
simulations at one corner (numpy and scipy). bench/model.sh runs it as the command bench
`model` of signoff."""
