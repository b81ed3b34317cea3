# Simulation: kit, decks, jobs, raw files and measurements
