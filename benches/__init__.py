"""ngspice benches of bobsled-lane: decks, block measurements and the whole transistor lane."""
