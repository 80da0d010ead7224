# Logic bench and Icarus reset test
