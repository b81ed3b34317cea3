# Liberty tables: characterisation, constraint searches and the writer
