CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -fPIC -Wall -Wextra
OUT := ../build/model

.PHONY: all clean

all: $(OUT)/libkresta.so $(OUT)/libkresta_ami.so

# Each library is written beside its target and moved in place, so a run that has the old one
# loaded keeps it.
$(OUT)/libkresta.so: kr_backend.cpp kr_backend.h
	mkdir -p $(OUT)
	$(CXX) $(CXXFLAGS) -shared -o $@.new kr_backend.cpp
	mv -f $@.new $@

$(OUT)/libkresta_ami.so: kr_ami.cpp kr_ami.h kr_backend.cpp kr_backend.h
	mkdir -p $(OUT)
	$(CXX) $(CXXFLAGS) -shared -o $@.new kr_ami.cpp kr_backend.cpp
	mv -f $@.new $@

clean:
	rm -f $(OUT)/libkresta.so $(OUT)/libkresta_ami.so
