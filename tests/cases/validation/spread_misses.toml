# sizings of the validation set at corners where the mismatch term reads below the sampled sigma, as
# measured by make validate-mismatch; each entry names the ratio of the model term to the sampled sigma
