"""usdyn: a SKY130 standard-cell library of footed domino gates and the row cells they need."""
