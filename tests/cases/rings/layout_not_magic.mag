# A text file saved with the .mag suffix, not a Magic layout
rect 0 0 10 10
