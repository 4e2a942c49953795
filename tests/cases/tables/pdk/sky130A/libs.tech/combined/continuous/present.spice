* stands in for a model file
